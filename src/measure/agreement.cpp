// Model against transistor agreement
#include "measure/agreement.hpp"

#include <cmath>
#include <string>

#include "measure/waveform.hpp"

namespace zebrel::measure {

double model_error_pct(const std::vector<double>& transistor_ps, const std::vector<double>& model_ps, std::size_t pairs)
{
    if (pairs == 0)
        throw MeasureError("agreement needs at least one pair");
    if (transistor_ps.size() < pairs)
        throw MeasureError("transistor trajectory has " + std::to_string(transistor_ps.size()) + " pairs, fewer than " +
                           std::to_string(pairs));
    if (model_ps.size() < pairs)
        throw MeasureError("model trajectory has " + std::to_string(model_ps.size()) + " pairs, fewer than " +
                           std::to_string(pairs));

    double transistor_square = 0.0;
    double difference_square = 0.0;
    for (std::size_t k = 0; k < pairs; ++k) {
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

}  // namespace zebrel::measure
