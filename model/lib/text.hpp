// ----------------------------------------------------------------------------
// text.hpp   Number parsing for command lines
// ----------------------------------------------------------------------------
#pragma once

#include <string>

namespace kg {

// Whole text as a number, or an error naming the option
double parse_number(const std::string &text, const std::string &key);

// Whole token as a finite number, false otherwise
bool to_number(const std::string &token, double &value);

}  // namespace kg
