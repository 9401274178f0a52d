// ----------------------------------------------------------------------------
// test_link_model_tool.cpp   kg_model command lines and output
// ----------------------------------------------------------------------------
#include "check.hpp"
#include "link_model.hpp"

#include <algorithm>
#include <cstdio>
#include <filesystem>
#include <regex>
#include <sstream>
#include <string>
#include <vector>
#include <sys/wait.h>
#include <unistd.h>

namespace {

const std::filesystem::path kRoot = std::filesystem::path(__FILE__).parent_path().parent_path().parent_path();

struct Run {
    int status = -1;
    std::string output;
};

// Runs kg_model with standard error folded in; a missing binary gives status 127
Run kg_model(const std::string &args)
{
    std::string command = (kRoot / "build" / "bin" / "kg_model").string() + " " + args + " 2>&1";
    Run run;
    FILE *pipe = popen(command.c_str(), "r");
    if (!pipe)
        return run;
    char buffer[512];
    while (std::fgets(buffer, sizeof buffer, pipe))
        run.output += buffer;
    int status = pclose(pipe);
    run.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    return run;
}

std::string case_path(const std::string &file)
{
    return (kRoot / "tests" / "cases" / "model" / file).string();
}

// Every line is a comment or "name = number", and a figure follows a comment
bool figure_lines(const std::string &output)
{
    static const std::regex figure(R"(^[a-z0-9_]+ += -?[0-9]+(\.[0-9]+)?$)");
    std::istringstream lines(output);
    bool comment_before = false;
    int figures = 0;
    for (std::string line; std::getline(lines, line);) {
        if (line.rfind("#", 0) == 0) {
            comment_before = true;
            continue;
        }
        if (!std::regex_match(line, figure) || !comment_before)
            return false;
        ++figures;
    }
    return figures > 0;
}

}  // namespace

int main()
{
    std::filesystem::path scratch = std::filesystem::temp_directory_path() /
                                    ("kg_link_model_tool_" + std::to_string(getpid()) + ".txt");
    std::string params = " --params " + scratch.string();

    // Normal runs
    Run synth = kg_model("synth --out " + scratch.string() + " --corner tt");
    check::expect(synth.status == 0, "synth runs");
    bool readable = false;
    try {
        readable = kg::read_params(scratch.string()).corner == "tt";
    } catch (const std::exception &error) {
        std::printf("  %s\n", error.what());
    }
    check::expect(readable, "synth writes a full parameter file");

    Run band = kg_model("band --params " + case_path("gate_only.txt"));
    check::expect(band.status == 0 && band.output.find("band_ps                  = 360.0") != std::string::npos,
                  "band of the gate-only case reads 360 ps");
    check::expect(figure_lines(band.output), "band prints comments and figures only");

    Run margin = kg_model("margin" + params + " --even-code 16 --odd-code 16");
    check::expect(margin.status == 0 && margin.output.find("margin_ui") != std::string::npos, "margin runs");
    check::expect(margin.output.find("# model estimate, 1 ps rms jitter, 2 mV rms noise at the pad") !=
                      std::string::npos,
                  "margin states its noise and jitter");
    check::expect(figure_lines(margin.output), "margin prints comments and figures only");
    {
        // Synthetic tt at codes 16 and 16: the four runs and their lowest low code
        std::smatch found;
        std::vector<int> lows;
        static const std::regex low_line(R"(\n[a-z]+_[a-z]+_late_low_code += (-?[0-9]+)\n)");
        for (auto at = margin.output.cbegin();
             std::regex_search(at, margin.output.cend(), found, low_line); at = found[0].second - 1)
            lows.push_back(std::stoi(found[1]));
        std::regex total(R"(\nmargin_low_code += (-?[0-9]+)\n)");
        bool printed = std::regex_search(margin.output, found, total);
        int lowest = lows.empty() ? -2 : *std::min_element(lows.begin(), lows.end());
        check::expect(lows.size() == 4 && printed && std::stoi(found[1]) == lowest,
                      "margin prints margin_low_code, the smallest of the four low codes");
    }

    // Inputs that must fail
    Run missing = kg_model("margin" + params + " --even-code 16");
    check::expect(missing.status != 0 && missing.output.find("--odd-code") != std::string::npos,
                  "a missing option is named");
    Run range = kg_model("margin" + params + " --even-code 128 --odd-code 16");
    check::expect(range.status != 0 && range.output.find("128") != std::string::npos, "code 128 is refused");
    Run garbled = kg_model("band --params " + case_path("gate_garbled.txt"));
    check::expect(garbled.status != 0 && garbled.output.find("gate_open_ps") != std::string::npos,
                  "a garbled gate file is named");
    Run no_stim = kg_model("eye" + params + " --stim " + case_path("no_such.stim") + " --even-code 1 --odd-code 1");
    check::expect(no_stim.status != 0 && no_stim.output.find("no_such.stim") != std::string::npos,
                  "a missing stimulus is named");
    Run unknown = kg_model("widen" + params);
    check::expect(unknown.status != 0 && unknown.output.find("widen") != std::string::npos,
                  "an unknown subcommand is named");
    Run corner = kg_model("synth --out " + scratch.string() + " --corner nokit");
    check::expect(corner.status != 0 && corner.output.find("nokit") != std::string::npos, "corner nokit is refused");

    std::filesystem::remove(scratch);
    return check::finish();
}
