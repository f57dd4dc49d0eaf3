// Record text helpers
#pragma once

#include <string>
#include <vector>

namespace zebrel::measure {

// A finite number that fills the whole field; a leading '+' is allowed
bool parse_number(const std::string& text, double& value);

// The blank-separated fields of a record line, with a '#' comment dropped
std::vector<std::string> record_fields(const std::string& line);

}  // namespace zebrel::measure
