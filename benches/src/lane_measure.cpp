// ----------------------------------------------------------------------------
// lane_measure.cpp   Print the figures of a transistor lane run
// ----------------------------------------------------------------------------
#include "lane_measure.hpp"

#include <cstdio>
#include <exception>
#include <string>
#include <vector>

int main(int argc, char **argv)
{
    try {
        std::vector<std::string> args(argv + 1, argv + argc);
        kg::MeasureOptions options = kg::parse_measure_options(args);
        if (!options.match_path.empty()) {
            kg::Waveform wave = kg::read_wrdata(options.match_path, kg::load_match_columns(), 0.0);
            std::fputs(kg::format_load_match(kg::measure_load_match(wave, options.vdd, kg::kUiPs)).c_str(), stdout);
            return 0;
        }
        kg::LaneStimulus lane = kg::read_lane_description(options.stim_path);
        kg::Waveform wave = kg::read_wrdata(options.data_path, kg::lane_columns(), lane.tstop_ps);

        std::vector<kg::EyeSample> eye;
        kg::LaneFigures figures =
            kg::measure_lane(lane, wave, options.vdd, options.aperture_ps, options.decision_ps,
                             options.eye_csv.empty() ? nullptr : &eye,
                             options.code_shift_even_ps, options.code_shift_odd_ps);
        if (!options.eye_csv.empty())
            kg::write_eye_csv(options.eye_csv, eye);
        std::fputs(kg::format_figures(figures).c_str(), stdout);
        return 0;
    } catch (const std::exception &error) {
        std::fprintf(stderr, "lane_measure: %s\n", error.what());
        return 1;
    }
}
