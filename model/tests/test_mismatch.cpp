// ----------------------------------------------------------------------------
// test_mismatch.cpp   Seeded threshold mismatch on a netlist
// ----------------------------------------------------------------------------
#include "check.hpp"
#include "mismatch.hpp"

#include <cmath>
#include <string>
#include <vector>

namespace {

const std::string kNetlist =
    "* two blocks\n"
    ".subckt amp in out vdd vss\n"
    "N1 out in vss vss nmos_slvt l=20n nfin=4\n"
    "N2 out in vdd vdd pmos_slvt l=20n nfin=1  $ load side\n"
    "N3 mid in vss vss\n"
    "+ nmos_slvt l=20n nfin=16\n"
    "R1 mid vss 1k\n"
    ".ends amp\n"
    ".subckt other a vss\n"
    "N9 a a vss vss nmos_slvt l=20n nfin=2\n"
    ".ends other\n";

int count(const std::string &text, const std::string &part)
{
    int n = 0;
    for (std::size_t at = text.find(part); at != std::string::npos; at = text.find(part, at + 1))
        ++n;
    return n;
}

}  // namespace

int main()
{
    // Normal draws: mean 0 and unit spread, tight enough to catch a factor of 2
    {
        kg::NormalStream normal(7);
        double sum = 0, squares = 0;
        const int n = 20000;
        for (int i = 0; i < n; ++i) {
            double z = normal.next();
            sum += z;
            squares += z * z;
        }
        double mean = sum / n;
        check::near(mean, 0.0, 0.03, "normal draws: mean");
        check::near(std::sqrt(squares / n - mean * mean), 1.0, 0.03, "normal draws: spread");
    }
    {
        kg::NormalStream a(3), b(3), c(4);
        double first_a = a.next(), first_b = b.next(), first_c = c.next();
        check::expect(first_a == first_b, "normal draws: a seed repeats");
        check::expect(first_a != first_c, "normal draws: seeds differ");
    }

    // Known answer: 27 mV / sqrt(fins) times the seed's draws in file order
    {
        kg::NormalStream normal(11);
        double z0 = normal.next(), z1 = normal.next(), z2 = normal.next();
        kg::MismatchResult result = kg::apply_mismatch(kNetlist, {"amp"}, 11);
        check::expect(result.shifts.size() == 3, "three devices of amp shifted");
        if (result.shifts.size() == 3) {
            check::near(result.shifts[0].delvtrand_v, 0.027 / 2 * z0, 1e-12, "4 fins: sigma halved");
            check::near(result.shifts[1].delvtrand_v, 0.027 * z1, 1e-12, "1 fin: full sigma");
            check::near(result.shifts[2].delvtrand_v, 0.027 / 4 * z2, 1e-12, "16 fins on a continuation line");
            check::expect(result.shifts[2].fins == 16, "continuation line: fins read");
            check::expect(result.shifts[1].device == "N2", "device names kept");
        }
        check::expect(count(result.netlist, "delvtrand=") == 3, "one delvtrand per device of amp");
        check::expect(result.netlist.find("N9 a a vss vss nmos_slvt l=20n nfin=2\n") != std::string::npos,
                      "other subcircuit untouched");
        check::expect(result.netlist.find("R1 mid vss 1k\n") != std::string::npos, "resistor untouched");
        check::expect(result.netlist.find("  $ load side") != std::string::npos &&
                          result.netlist.find("delvtrand") < result.netlist.find("$ load side"),
                      "delvtrand goes before an inline comment");
        check::expect(result.netlist.find("+ nmos_slvt l=20n nfin=16 delvtrand=") != std::string::npos,
                      "delvtrand goes on the statement's last line");
    }

    // Both blocks at once draw from one stream in file order
    {
        kg::MismatchResult one = kg::apply_mismatch(kNetlist, {"amp"}, 5);
        kg::MismatchResult both = kg::apply_mismatch(kNetlist, {"other", "amp"}, 5);
        check::expect(both.shifts.size() == 4, "two subcircuits: four devices");
        check::expect(both.shifts.size() == 4 && both.shifts[0].delvtrand_v == one.shifts[0].delvtrand_v,
                      "two subcircuits: file order, not argument order");
    }

    // Sigma scales the shifts
    {
        kg::MismatchResult a = kg::apply_mismatch(kNetlist, {"amp"}, 2, 0.027);
        kg::MismatchResult b = kg::apply_mismatch(kNetlist, {"amp"}, 2, 0.054);
        check::near(b.shifts[0].delvtrand_v, 2 * a.shifts[0].delvtrand_v, 1e-12, "sigma doubled, shift doubled");
    }

    // Refusals
    check::throws([] { kg::apply_mismatch(kNetlist, {"nothere"}, 1); }, "missing subcircuit fails");
    check::throws([] { kg::apply_mismatch(kNetlist, {}, 1); }, "no subcircuit named fails");
    check::throws([] { kg::apply_mismatch(kNetlist, {"amp"}, 1, 0.0); }, "zero sigma fails");
    check::throws([] { kg::apply_mismatch(".subckt a x\nN1 x x 0 0 nmos_slvt l=20n\n.ends\n", {"a"}, 1); },
                  "device without nfin fails");
    check::throws([] { kg::apply_mismatch(".subckt a x\nN1 x x 0 0 nmos_slvt l=20n nfin={wp}\n.ends\n", {"a"}, 1); },
                  "nfin expression fails");
    check::throws([] { kg::apply_mismatch(".subckt a x\nN1 x x 0 0 nmos_slvt nfin=2 delvtrand=1m\n.ends\n", {"a"}, 1); },
                  "device already shifted fails");
    check::throws([] { kg::apply_mismatch(".subckt a x\nR1 x 0 1k\n.ends\n", {"a"}, 1); },
                  "subcircuit without devices fails");
    check::throws([] { kg::apply_mismatch(".subckt a x\nN1 x x 0 0 nmos nfin=1\n.ends\n.subckt a x\n.ends\n", {"a"}, 1); },
                  "subcircuit defined twice fails");

    return check::finish();
}
