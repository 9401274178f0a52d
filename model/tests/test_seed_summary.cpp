// ----------------------------------------------------------------------------
// test_seed_summary.cpp   Worst case and spread over seeds
// ----------------------------------------------------------------------------
#include "check.hpp"
#include "seed_summary.hpp"

#include <cmath>
#include <string>
#include <vector>

int main()
{
    // Known answer: 1, -3, 2 has worst |x| 3 at seed 2, mean 0, sigma sqrt(7)
    {
        auto values = kg::parse_seed_values("# seed residual_mv\n1 1.0\n2 -3.0\n\n3 2.0\n");
        kg::SeedSummary summary = kg::summarise_seeds(values);
        check::expect(summary.seeds == 3, "three seeds read, comment and blank skipped");
        check::near(summary.worst_abs, 3.0, 1e-12, "worst magnitude");
        check::expect(summary.worst_seed == 2, "worst seed");
        check::near(summary.worst_signed, -3.0, 1e-12, "worst keeps its sign");
        check::near(summary.mean, 0.0, 1e-12, "mean");
        check::near(summary.sigma, std::sqrt(7.0), 1e-12, "sample sigma");
        check::near(summary.min, -3.0, 1e-12, "min");
        check::near(summary.max, 2.0, 1e-12, "max");
    }

    // The worst is found in either order
    {
        kg::SeedSummary first = kg::summarise_seeds(kg::parse_seed_values("1 9.5\n2 -4\n"));
        kg::SeedSummary last = kg::summarise_seeds(kg::parse_seed_values("1 -4\n2 9.5\n"));
        check::near(first.worst_abs, 9.5, 1e-12, "worst first");
        check::near(last.worst_abs, 9.5, 1e-12, "worst last");
        check::expect(first.worst_seed == 1 && last.worst_seed == 2, "worst seed in both orders");
    }

    // A lone negative value is its own worst magnitude
    {
        kg::SeedSummary summary = kg::summarise_seeds(kg::parse_seed_values("7 -0.25\n"));
        check::near(summary.worst_abs, 0.25, 1e-12, "one negative seed");
        check::near(summary.sigma, 0.0, 1e-12, "one seed has no spread");
    }

    // Refusals
    check::throws([] { kg::summarise_seeds(kg::parse_seed_values("# nothing\n")); }, "no rows fails");
    check::throws([] { kg::parse_seed_values("1 2.0\n2 abc\n"); }, "garbled value fails");
    check::throws([] { kg::parse_seed_values("1 nan\n"); }, "nan fails");
    check::throws([] { kg::parse_seed_values("1 2.0 3.0\n"); }, "extra column fails");
    check::throws([] { kg::parse_seed_values("1\n"); }, "missing value fails");
    check::throws([] { kg::parse_seed_values("x 2.0\n"); }, "garbled seed fails");
    check::throws([] { kg::parse_seed_values("1 2.0\n1 3.0\n"); }, "repeated seed fails");
    check::throws([] { kg::read_seed_values("tests/cases/no_such_table.txt"); }, "missing file fails");

    return check::finish();
}
