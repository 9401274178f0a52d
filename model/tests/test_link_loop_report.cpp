// ----------------------------------------------------------------------------
// test_link_loop_report.cpp   STATUS fields, stage results and codes file
// ----------------------------------------------------------------------------
#include "check.hpp"
#include "link_report.hpp"

#include <fstream>
#include <set>
#include <sstream>
#include <string>
#include <vector>

using namespace kg::link;

namespace {

std::string read_text(const std::string &path)
{
    std::ifstream in(path);
    std::stringstream text;
    text << in.rdbuf();
    return in ? text.str() : std::string();
}

std::string value_of(const std::string &text, const std::string &key)
{
    std::istringstream lines(text);
    std::string line;
    while (std::getline(lines, line)) {
        std::istringstream words(line);
        std::string first, value;
        if (words >> first >> value && first == key)
            return value;
    }
    return "";
}

}  // namespace

int main()
{
    // STATUS fields
    Status failed = decode_status(0x2u << 0 | 1u << 2 | 3u << 4 | 6u << 8 | 1u << 14 | 1u << 17);
    check::expect(failed.done && failed.fail && !failed.busy, "done and fail bits");
    check::expect(failed.failed_stage == 3 && failed.result_class == 6, "stage 3, class 6");
    check::expect(failed.short_burst_seen && failed.centre_from_code0, "bits 14 and 17");
    check::expect(!failed.read_refused && !failed.read_overlap && !failed.selftest_busy, "no stray flags");
    Status refused = decode_status(1u << 12);
    Status overlap = decode_status(1u << 13);
    check::expect(refused.read_refused && !refused.read_overlap, "bit 12 is read_refused");
    check::expect(overlap.read_overlap && !overlap.read_refused, "bit 13 is read_overlap");
    Status lost = decode_status(1u << 23);
    check::expect(lost.read_lost && !lost.read_overlap && !lost.short_burst_seen, "bit 23 is read_lost");
    check::expect(!decode_status(1u << 22).read_lost && !failed.read_lost, "bit 22 is not read_lost");
    Status busy = decode_status(1u);
    check::expect(busy.busy && !busy.done && !busy.fail, "bit 0 is busy");
    check::expect(decode_status(5u << 8).result_class == 5 && decode_status(5u << 8).failed_stage == 0,
                  "class field starts at bit 8");

    // Stage results
    auto results = stage_results(failed);
    check::expect(results.size() == 5, "five stages");
    check::expect(results[1].second == "pass" && results[2].second == "fail, class 6 (no band)" &&
                      results[3].second == "not run",
                  "failure in the gate stage");
    Status done = decode_status(2u);
    auto passed = stage_results(done);
    check::expect(passed[0].second == "pass" && passed[4].second == "pass", "done passes every stage");
    check::expect(stage_results(busy)[0].second == "not finished", "busy is not finished");
    check::expect(status_text(failed) == "fail in gate, class 6 (no band)", "status text of a failure");

    // Codes file: offset 12 opens one clk after the command plus ph 4
    Trained trained;
    trained.rl = 4;
    trained.gate_offset = 12;
    trained.even_code = 23;
    trained.odd_code = 25;
    trained.vref_code = 50;
    for (int dq = 0; dq < kDqCount; ++dq) {
        trained.trim_even[std::size_t(dq)] = 30 + dq;
        trained.trim_odd[std::size_t(dq)] = 40 - dq;
    }
    std::string codes = codes_text(trained, 5190.0, "params_tt.txt");
    check::expect(value_of(codes, "req_lead_ps") == "190" && value_of(codes, "gate_ph") == "4",
                  "offset 12 maps to req_lead 190, ph 4");
    check::expect(value_of(codes, "trim_even") == "30" && value_of(codes, "trim_odd") == "40",
                  "lane trims are DQ0's");
    check::expect(value_of(codes, "trim_odd_dq7") == "33", "DQ7 odd trim");
    check::expect(value_of(codes, "clk_phase_ps") == "60", "clk phase");
    trained.gate_offset = 4;
    std::string early = codes_text(trained, 5190.0, "params_tt.txt");
    check::expect(value_of(early, "req_lead_ps") == "1190" && value_of(early, "gate_ph") == "4",
                  "offset 4 maps to req_lead 1190, ph 4");
    trained.gate_offset = 12;

    std::set<std::string> keys;
    int lines = 0;
    std::istringstream stream(codes);
    for (std::string line; std::getline(stream, line);) {
        if (line.empty() || line[0] == '#')
            continue;
        ++lines;
        keys.insert(line.substr(0, line.find(' ')));
    }
    check::expect(lines == int(keys.size()) && lines == 27, "every key once");

    std::string golden = read_text("tests/cases/logic/codes_offset12.txt");
    check::expect(!golden.empty(), "golden codes file is readable");
    check::expect(codes == golden, "codes file matches tests/cases/logic/codes_offset12.txt");

    // Trial trace
    TrialRow row;
    row.cycle = 1099;
    row.stage = "gate";
    row.value = 9;
    row.reads = 2;
    row.words = 32;
    row.word_errors = 2;
    row.even_bit_errors = 3;
    row.odd_bit_errors = 1;
    check::expect(trace_csv({row}) == "cycle,stage,value,even_code,odd_code,reads,words,word_errors,"
                                      "even_bit_errors,odd_bit_errors,pass\n"
                                      "1099,gate,9,0,0,2,32,2,3,1,fail\n",
                  "trace row, even bit errors before odd");

    // Options
    auto options = parse_options({"--params", "p.txt", "--seed", "3"}, {"--params", "--seed"});
    check::expect(options["--params"] == "p.txt" && options["--seed"] == "3", "options parsed");
    check::throws([] { parse_options({"--param", "p.txt"}, {"--params"}); }, "unknown option throws");
    check::throws([] { parse_options({"--params"}, {"--params"}); }, "option without a value throws");
    check::throws([] { parse_options({"--params", "a", "--params", "b"}, {"--params"}); }, "repeated option throws");

    return check::finish();
}
