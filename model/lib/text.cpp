// ----------------------------------------------------------------------------
// text.cpp   Number parsing for command lines
// ----------------------------------------------------------------------------
#include "text.hpp"

#include <cmath>
#include <stdexcept>

namespace kg {

double parse_number(const std::string &text, const std::string &key)
{
    std::size_t used = 0;
    double value = 0.0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception &) {
        used = 0;
    }
    if (used == 0 || used != text.size() || !std::isfinite(value))
        throw std::runtime_error(key + ": '" + text + "' is not a number");
    return value;
}

bool to_number(const std::string &token, double &value)
{
    try {
        std::size_t used = 0;
        value = std::stod(token, &used);
        return used == token.size() && std::isfinite(value);
    } catch (const std::exception &) {
        return false;
    }
}

}  // namespace kg
