// Record text helpers
#include "measure/text.hpp"

#include <charconv>
#include <cmath>
#include <sstream>

namespace zebrel::measure {

bool parse_number(const std::string& text, double& value)
{
    const char* first = text.data();
    const char* last = first + text.size();
    if (first != last && *first == '+')
        ++first;
    auto [end, error] = std::from_chars(first, last, value);
    return error == std::errc() && end == last && std::isfinite(value);
}

std::vector<std::string> record_fields(const std::string& line)
{
    std::istringstream stream(line.substr(0, line.find('#')));
    std::vector<std::string> fields;
    for (std::string field; stream >> field;)
        fields.push_back(field);
    return fields;
}

}  // namespace zebrel::measure
