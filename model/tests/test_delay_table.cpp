// ----------------------------------------------------------------------------
// test_delay_table.cpp   Delay table figures and input checks
// ----------------------------------------------------------------------------
#include "check.hpp"
#include "delay_table.hpp"

#include <filesystem>
#include <sstream>
#include <string>

namespace {

std::string case_path(const std::string &file)
{
    std::filesystem::path source(__FILE__);
    return (source.parent_path().parent_path().parent_path() / "tests" / "cases" / "delay_table" / file).string();
}

// Straight line of delay against code
std::vector<double> line(double insertion, double step)
{
    std::vector<double> delay;
    for (int code = 0; code < kg::delay_codes; ++code)
        delay.push_back(insertion + step * code);
    return delay;
}

kg::DelayTable table(const std::vector<double> &even, const std::vector<double> &odd)
{
    return kg::DelayTable{even, odd};
}

// Raises every code from `from` on by `extra`, so one step grows by that much
std::vector<double> with_jump(std::vector<double> delay, int from, double extra)
{
    for (int code = from; code < kg::delay_codes; ++code)
        delay[code] += extra;
    return delay;
}

std::string text_of(const kg::DelayTable &source, int codes)
{
    std::ostringstream text;
    text << "# code even_ps odd_ps\n";
    for (int code = 0; code < codes; ++code)
        text << code << " " << source.even[code] << " " << source.odd[code] << "\n";
    return text.str();
}

kg::DelayTable parse(const std::string &text)
{
    std::istringstream input(text);
    return kg::parse_delay_table(input, "memory");
}

}  // namespace

int main()
{
    const double tight = 1e-9;

    // linear table from disk, 40 and 45 ps at code 0, 1.5 ps a code
    {
        kg::DelayFigures figures = kg::delay_figures(kg::read_delay_table(case_path("linear.txt")));
        check::near(figures.range_ps, 190.5, 1e-6, "linear file: range 127 steps of 1.5 ps");
        check::near(figures.step_max_ps, 1.5, 1e-6, "linear file: step 1.5 ps");
        check::expect(figures.backward_steps == 0, "linear file: no backward step");
        check::near(figures.insertion_even_ps, 40.0, 1e-6, "linear file: even insertion");
        check::near(figures.insertion_odd_ps, 45.0, 1e-6, "linear file: odd insertion");
    }

    // a factor of 2 in step or range must show
    {
        kg::DelayFigures single = kg::delay_figures(table(line(30.0, 1.0), line(30.0, 1.0)));
        kg::DelayFigures doubled = kg::delay_figures(table(line(30.0, 2.0), line(30.0, 2.0)));
        check::near(single.range_ps, 127.0, tight, "1 ps a code: range 127 ps");
        check::near(doubled.range_ps, 254.0, tight, "2 ps a code: range 254 ps");
        check::near(single.step_max_ps, 1.0, tight, "1 ps a code: step 1 ps");
        check::near(doubled.step_max_ps, 2.0, tight, "2 ps a code: step 2 ps");
    }

    // a falling table reads a negative range and every step backward
    {
        kg::DelayFigures falling = kg::delay_figures(table(line(200.0, -1.0), line(30.0, 1.0)));
        check::near(falling.range_ps, -127.0, tight, "falling even phase: range -127 ps");
        check::expect(falling.backward_steps == 127, "falling even phase: 127 backward steps");
    }

    // exactly one backward step, in either phase
    {
        std::vector<double> dip = line(40.0, 1.5);
        dip[50] = dip[49] - 0.5;
        kg::DelayFigures even = kg::delay_figures(table(dip, line(45.0, 1.5)));
        kg::DelayFigures odd = kg::delay_figures(table(line(45.0, 1.5), dip));
        kg::DelayFigures both = kg::delay_figures(table(dip, dip));
        check::expect(even.backward_steps == 1, "dip in even phase: 1 backward step");
        check::expect(odd.backward_steps == 1, "dip in odd phase: 1 backward step");
        check::expect(both.backward_steps == 2, "dip in both phases: 2 backward steps");
        check::near(even.step_max_ps, 3.5, tight, "dip: recovery step of 3.5 ps is the largest");
    }

    // a flat step does not increase, so it counts
    {
        std::vector<double> flat = line(40.0, 1.5);
        flat[80] = flat[79];
        kg::DelayFigures figures = kg::delay_figures(table(line(40.0, 1.5), flat));
        check::expect(figures.backward_steps == 1, "flat step counts as backward");
    }

    // worst phase picked whichever phase holds it
    {
        std::vector<double> jump = with_jump(line(40.0, 1.5), 20, 1.5);
        kg::DelayFigures even_worst = kg::delay_figures(table(jump, line(40.0, 1.5)));
        kg::DelayFigures odd_worst = kg::delay_figures(table(line(40.0, 1.5), jump));
        check::near(even_worst.step_max_ps, 3.0, tight, "larger step in even phase: 3 ps");
        check::near(odd_worst.step_max_ps, 3.0, tight, "larger step in odd phase: 3 ps");

        kg::DelayFigures even_short = kg::delay_figures(table(line(40.0, 1.0), line(40.0, 1.5)));
        kg::DelayFigures odd_short = kg::delay_figures(table(line(40.0, 1.5), line(40.0, 1.0)));
        check::near(even_short.range_ps, 127.0, tight, "smaller range in even phase: 127 ps");
        check::near(odd_short.range_ps, 127.0, tight, "smaller range in odd phase: 127 ps");
    }

    // insertion of each phase kept apart
    {
        kg::DelayFigures figures = kg::delay_figures(table(line(37.0, 1.5), line(52.0, 1.5)));
        check::near(figures.insertion_even_ps, 37.0, tight, "even insertion from even column");
        check::near(figures.insertion_odd_ps, 52.0, tight, "odd insertion from odd column");
    }

    // text round trip, blank and comment lines skipped
    {
        kg::DelayTable source = table(line(40.0, 1.25), line(41.0, 1.5));
        kg::DelayTable parsed = parse("\n" + text_of(source, kg::delay_codes) + "\n# end\n");
        check::near(parsed.even[100], 165.0, tight, "parsed even code 100");
        check::near(parsed.odd[100], 191.0, tight, "parsed odd code 100");
    }

    // refused inputs
    kg::DelayTable good = table(line(40.0, 1.5), line(45.0, 1.5));
    check::throws([] { kg::read_delay_table(case_path("absent.txt")); }, "missing file throws");
    check::throws([] { kg::read_delay_table(case_path("short.txt")); }, "short file throws");
    check::throws([] { kg::read_delay_table(case_path("garbled.txt")); }, "garbled file throws");
    check::throws([] { kg::read_delay_table(case_path("skipped_code.txt")); }, "skipped code throws");
    check::throws([] { parse(""); }, "empty table throws");
    check::throws([&] { parse(text_of(good, 127)); }, "127 codes throw");
    check::throws([&] { parse(text_of(good, 128) + "128 300 300\n"); }, "129 codes throw");
    check::throws([&] { parse(text_of(good, 128) + "7 1\n"); }, "two fields throw");
    check::throws([&] { parse("0 40 45 46\n" + text_of(good, 128)); }, "four fields throw");
    check::throws([&] { parse("0 -40 45\n"); }, "negative delay throws");
    std::vector<double> cut = line(45.0, 1.5);
    cut.pop_back();
    check::throws([&] { kg::delay_figures(table(line(40.0, 1.5), cut)); }, "unequal phases throw");

    return check::finish();
}
