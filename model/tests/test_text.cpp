// ----------------------------------------------------------------------------
// test_text.cpp   Known answers of the number parser
// ----------------------------------------------------------------------------
#include "check.hpp"
#include "text.hpp"

int main()
{
    check::near(kg::parse_number("12.5", "--x"), 12.5, 1e-12, "plain number");
    check::near(kg::parse_number("-3e-2", "--x"), -0.03, 1e-12, "signed exponent");
    check::throws([] { kg::parse_number("12.5ps", "--x"); }, "trailing unit");
    check::throws([] { kg::parse_number("", "--x"); }, "empty text");
    check::throws([] { kg::parse_number("nan", "--x"); }, "not finite");
    check::throws([] { kg::parse_number("ps", "--x"); }, "no digits");
    return check::finish();
}
