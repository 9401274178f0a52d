// ----------------------------------------------------------------------------
// test_idle_margin.cpp   Released-strobe offset margin over seeds
// ----------------------------------------------------------------------------
#include "check.hpp"
#include "idle_margin.hpp"

#include <cmath>
#include <string>

int main()
{
    // Known answer: 40, 50, 60 mV has mean 50, sample sigma 10, so the
    // margin is 50 - 45 - 6.4 = -1.4 mV and the worst is seed 1
    {
        auto margin = kg::idle_margin(kg::parse_seed_values("# seed idle_offset_mv\n1 40\n2 50\n3 60\n"));
        check::expect(margin.seeds == 3, "three seeds");
        check::near(margin.mean_mv, 50.0, 1e-9, "mean");
        check::near(margin.sigma_mv, 10.0, 1e-9, "sample sigma");
        check::near(margin.margin_mv, -1.4, 1e-9, "mean less 4.5 sigma less 6.4 mV");
        check::expect(margin.worst_seed == 1, "smallest offset is the worst");
        check::near(margin.worst_mv, 40.0, 1e-9, "worst offset");
    }

    // A tight set clears the crosstalk, and doubling the spread takes it away
    {
        auto tight = kg::idle_margin(kg::parse_seed_values("1 58\n2 60\n3 62\n"));
        auto wide = kg::idle_margin(kg::parse_seed_values("1 56\n2 60\n3 64\n"));
        check::near(tight.margin_mv, 60.0 - 9.0 - 6.4, 1e-9, "tight set margin");
        check::near(wide.margin_mv, 60.0 - 18.0 - 6.4, 1e-9, "twice the spread costs twice the sigmas");
    }

    // The worst is the smallest in either order, not the largest magnitude
    {
        auto first = kg::idle_margin(kg::parse_seed_values("4 12\n5 70\n6 -30\n"));
        auto last = kg::idle_margin(kg::parse_seed_values("4 -30\n5 70\n6 12\n"));
        check::expect(first.worst_seed == 6 && last.worst_seed == 4, "worst seed in both orders");
        check::near(first.worst_mv, -30.0, 1e-9, "a low-reading seed is the worst, first order");
        check::near(last.worst_mv, -30.0, 1e-9, "a low-reading seed is the worst, last order");
        auto low = kg::idle_margin(kg::parse_seed_values("1 10\n2 90\n"));
        auto high = kg::idle_margin(kg::parse_seed_values("1 90\n2 10\n"));
        check::expect(low.worst_seed == 1 && high.worst_seed == 2, "two seeds, both orders");
    }

    // Offsets towards low give a negative margin, never a positive one
    {
        auto flipped = kg::idle_margin(kg::parse_seed_values("1 -58\n2 -60\n3 -62\n"));
        check::expect(flipped.margin_mv < -60.0, "offsets of the wrong sign fail");
    }

    // Refusals
    check::throws([] { kg::idle_margin(kg::parse_seed_values("1 40\n")); }, "one seed has no spread");
    check::throws([] { kg::idle_margin(kg::parse_seed_values("# none\n")); }, "no seeds");
    check::throws([] { kg::parse_seed_values("1 40\n2 missing\n"); }, "a missing offset fails");
    check::throws([] { kg::parse_seed_values("1 40\n2 4O\n"); }, "a garbled offset fails");
    check::throws([] { kg::read_seed_values("tests/cases/no_such_idle_table.txt"); }, "missing file fails");
    check::throws([] { kg::idle_margin(kg::parse_seed_values("1 40\n2 50\n"), 0.0); }, "zero sigmas refused");

    return check::finish();
}
