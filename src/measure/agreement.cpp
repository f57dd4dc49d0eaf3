// Model against transistor agreement
#include "measure/agreement.hpp"

#include <cmath>
#include <string>

#include "measure/waveform.hpp"

namespace zebrel::measure {

double model_error_pct(const std::vector<double>& transistor_ps, const std::vector<double>& model_ps, std::size_t pairs,
                       std::size_t first)
{
    if (pairs == 0)
        throw MeasureError("agreement needs at least one pair");
    if (first >= pairs)
        throw MeasureError("agreement window starts at pair " + std::to_string(first) + ", beyond its " +
                           std::to_string(pairs) + " pairs");
    if (transistor_ps.size() < pairs)
        throw MeasureError("transistor trajectory has " + std::to_string(transistor_ps.size()) + " pairs, fewer than " +
                           std::to_string(pairs));
    if (model_ps.size() < pairs)
        throw MeasureError("model trajectory has " + std::to_string(model_ps.size()) + " pairs, fewer than " +
                           std::to_string(pairs));

    double transistor_square = 0.0;
    double difference_square = 0.0;
    for (std::size_t k = first; k < pairs; ++k) {
        if (!std::isfinite(transistor_ps[k]) || !std::isfinite(model_ps[k]))
            throw MeasureError("pair " + std::to_string(k) + " is not a finite number");
        transistor_square += transistor_ps[k] * transistor_ps[k];
        const double difference = model_ps[k] - transistor_ps[k];
        difference_square += difference * difference;
    }
    if (!(transistor_square > 0.0))
        throw MeasureError("transistor trajectory has an RMS of zero");
    return 100.0 * std::sqrt(difference_square / transistor_square);
}

Agreement model_agreement(const Trajectory& transistor, const Trajectory& model, std::size_t pairs)
{
    if (!model.reach)
        throw MeasureError("model trajectory has no reach record, so the agreement window has no start");

    // Take the errors alone
    auto errors = [](const Trajectory& trajectory) {
        std::vector<double> values;
        for (const auto& pair : trajectory.pairs)
            values.push_back(pair.error_ps);
        return values;
    };
    Agreement agreement;
    agreement.first_pair = model.reach->first_pair;
    agreement.pairs = pairs;
    agreement.error_pct = model_error_pct(errors(transistor), errors(model), pairs, agreement.first_pair);
    return agreement;
}

}  // namespace zebrel::measure
