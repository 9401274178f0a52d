// ----------------------------------------------------------------------------
// test_link_model_params.cpp   Parameter file reader and writer
// ----------------------------------------------------------------------------
#include "check.hpp"
#include "link_model.hpp"

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <functional>
#include <sstream>
#include <string>

namespace {

std::string case_path(const std::string &file)
{
    std::filesystem::path source(__FILE__);
    return (source.parent_path().parent_path().parent_path() / "tests" / "cases" / "model" / file).string();
}

// The call must throw, and its message must name every word given
void fails_naming(const std::function<void()> &call, const std::vector<std::string> &names, const std::string &what)
{
    std::string message;
    try {
        call();
    } catch (const std::exception &error) {
        message = error.what();
    }
    bool named = !message.empty();
    for (const auto &name : names)
        named = named && message.find(name) != std::string::npos;
    if (!named)
        std::printf("  message: '%s'\n", message.c_str());
    check::expect(named, what);
}

// Text of a full file with one key's line replaced, or dropped when the line is empty
std::string with_line(const std::string &text, const std::string &key, const std::string &line)
{
    std::string out;
    std::size_t at = 0;
    while (at < text.size()) {
        std::size_t end = text.find('\n', at);
        std::string current = text.substr(at, end - at);
        at = end + 1;
        if (current.compare(0, key.size() + 1, key + " ") == 0) {
            if (!line.empty())
                out += line + "\n";
            continue;
        }
        out += current + "\n";
    }
    return out;
}

}  // namespace

int main()
{
    const kg::Params synthetic = kg::synthetic_params("slow");
    const std::string text = kg::format_params(synthetic, "generated for a test");

    // Round trip
    kg::Params back = kg::parse_params(text, "memory");
    check::expect(back.corner == "slow", "corner survives");
    check::near(back.vdd_v, 0.665, 1e-9, "vdd_v survives");
    check::expect(back.delay_odd_ps.size() == 128 && back.trim_mv.size() == 64, "table sizes survive");
    check::near(back.delay_odd_ps[100], synthetic.delay_odd_ps[100], 1e-3, "delay table values survive");
    check::near(back.dq_rise_mv[300], synthetic.dq_rise_mv[300], 1e-3, "step responses survive");
    check::expect(back.dq_rise_mv.size() == synthetic.dq_rise_mv.size(), "step response length survives");
    check::expect(text.rfind("# generated", 0) == 0, "the header is written as a comment");
    check::expect(kg::param_keys().size() == 34, "34 keys");

    std::filesystem::path scratch = std::filesystem::temp_directory_path() / "kg_link_model_params.txt";
    kg::write_params(scratch.string(), synthetic, "generated for a test");
    check::near(kg::read_params(scratch.string()).gate_open_ps, synthetic.gate_open_ps, 1e-9, "file round trip");
    std::filesystem::remove(scratch);

    // Faults in a full file
    fails_naming([&] { kg::parse_params(with_line(text, "trim_mv", ""), "memory"); }, {"trim_mv", "missing"},
                 "a missing key is named");
    fails_naming([&] { kg::parse_params(text + "dt_ps 2\n", "memory"); }, {"dt_ps", "twice", "line"},
                 "a repeated key is named with its line");
    fails_naming([&] { kg::parse_params(text + "dq_gain 2\n", "memory"); }, {"dq_gain", "unknown"},
                 "an unknown key is named");
    fails_naming([&] { kg::parse_params(with_line(text, "vdd_v", "vdd_v 0.7V"), "memory"); }, {"vdd_v", "0.7V"},
                 "a garbled value is named with its key");
    fails_naming([&] { kg::parse_params(with_line(text, "temp_c", "temp_c 25 26"), "memory"); }, {"temp_c"},
                 "two values for a scalar are refused");
    fails_naming([&] { kg::parse_params(with_line(text, "strobe_pad_ps", "strobe_pad_ps 200 200"), "memory"); },
                 {"strobe_pad_ps", "16"}, "a short fixed list is refused");
    fails_naming([&] { kg::parse_params(with_line(text, "corner", "corner nokit"), "memory"); }, {"nokit"},
                 "an unknown corner is refused");
    fails_naming([&] { kg::parse_params(with_line(text, "dt_ps", "dt_ps 0"), "memory"); }, {"dt_ps"},
                 "a zero time step is refused");
    fails_naming([&] { kg::parse_params(with_line(text, "dq_rx_gain", "dq_rx_gain nan"), "memory"); },
                 {"dq_rx_gain"}, "a NaN is refused");
    fails_naming([&] { kg::parse_params("", "memory"); }, {"corner", "missing"}, "an empty file is refused");
    fails_naming([] { kg::read_params(case_path("no_such_file.txt")); }, {"no_such_file.txt"},
                 "a missing file is named");

    // Gate keys alone
    kg::Params gate = kg::read_params(case_path("gate_only.txt"), kg::gate_param_keys());
    check::near(gate.gate_open_ps - gate.gate_check_ps, 70.0, 1e-9, "gate-only file reads");
    check::near(kg::gate_band(gate, kg::gapped_traffic()).band_ps, 360.0, 1e-9, "gate-only file gives its band");
    fails_naming([] { kg::read_params(case_path("gate_only.txt")); }, {"missing"},
                 "a gate-only file fails the full read");
    fails_naming([] { kg::read_params(case_path("gate_garbled.txt"), kg::gate_param_keys()); },
                 {"gate_open_ps", "8O", "line"}, "garbled gate value is named");
    fails_naming([] { kg::read_params(case_path("gate_missing.txt"), kg::gate_param_keys()); },
                 {"gate_setup_ps", "missing"}, "missing gate key is named");
    fails_naming([] { kg::read_params(case_path("gate_setup_garbled.txt"), kg::gate_param_keys()); },
                 {"gate_setup_ps", "4O", "line"}, "garbled setup is named");
    fails_naming([&] { kg::parse_params(with_line(text, "gate_setup_ps", ""), "memory"); }, {"gate_setup_ps", "missing"},
                 "a full file without gate_setup_ps is refused");
    fails_naming([&] { kg::parse_params(with_line(text, "gate_enable_ps", ""), "memory"); },
                 {"gate_enable_ps", "missing"}, "a full file without gate_enable_ps is refused");
    fails_naming([&] { kg::parse_params(with_line(text, "gate_enable_ps", "gate_enable_ps 500"), "memory"); },
                 {"gate_enable_ps"}, "an enable after the opening is refused");
    fails_naming([&] { kg::parse_params(with_line(text, "gate_pass_ps", "gate_pass_ps -3"), "memory"); },
                 {"gate_pass_ps"}, "a strobe gate that passes edges before they arrive is refused");
    check::near(kg::parse_params(with_line(text, "gate_setup_ps", "gate_setup_ps -2.5"), "memory").gate_setup_ps, -2.5,
                1e-9, "a negative setup is read as measured");
    fails_naming([] { kg::read_params(case_path("gate_duplicate.txt"), kg::gate_param_keys()); },
                 {"gate_check_ps", "twice"}, "repeated gate key is named");
    fails_naming([] { kg::read_params(case_path("gate_short_list.txt"), kg::gate_param_keys()); },
                 {"strobe_gated_ps", "15"}, "short strobe list is named");

    // A close that never came
    kg::Params never = kg::read_params(case_path("gate_never.txt"), kg::gate_param_keys());
    check::expect(std::isinf(never.gate_close_ps) && never.gate_close_ps > 0, "never reads as a close that never comes");
    check::expect(std::isinf(never.release_high_ps) && never.release_high_ps > 0, "never reads as a release that never reads high");
    check::near(never.gate_open_ps - never.gate_check_ps, 70.0, 1e-9, "other keys of the never file read");
    check::near(kg::gate_band(never, kg::gapped_traffic()).band_ps, 0.0, 1e-9, "a gate that never closes has no band");
    fails_naming([] { kg::read_params(case_path("gate_never_garbled.txt"), kg::gate_param_keys()); },
                 {"gate_close_ps", "nevr", "line"}, "garbled never is named");
    fails_naming([] { kg::read_params(case_path("gate_never_open.txt"), kg::gate_param_keys()); },
                 {"gate_open_ps", "never"}, "never on a key that must be measured is named");
    {
        kg::Params full = kg::synthetic_params("tt");
        full.gate_close_ps = kg::kNeverPs;
        std::string text = kg::format_params(full);
        std::istringstream lines(text);
        std::string written;
        for (std::string line, key, value; std::getline(lines, line);) {
            std::istringstream words(line);
            if (words >> key >> value && key == "gate_close_ps")
                written = value;
        }
        check::expect(written == "never", "a close that never came is written as never");
        check::expect(std::isinf(kg::parse_params(text, "written").gate_close_ps), "never survives a write and read");
    }

    // Synthetic corners
    for (const char *corner : {"tt", "slow", "fast"})
        check::expect(kg::synthetic_params(corner).corner == corner, std::string("synthetic ") + corner);
    check::throws([] { kg::synthetic_params("nokit"); }, "synthetic nokit throws");

    return check::finish();
}
