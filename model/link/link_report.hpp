// ----------------------------------------------------------------------------
// link_report.hpp   Registers, STATUS fields and training read-outs
// ----------------------------------------------------------------------------
#pragma once

#include "link_timing.hpp"

#include <array>
#include <cstdint>
#include <map>
#include <string>
#include <utility>
#include <vector>

namespace kg::link {

// ----------------------------------------------------------------------------
// Registers
// ----------------------------------------------------------------------------

enum Register : std::uint8_t {
    kCtrl      = 0x00,
    kStatus    = 0x04,
    kLatency   = 0x08,
    kDelay     = 0x0c,
    kVref      = 0x10,
    kTrainWck  = 0x14,
    kCentre    = 0x18,
    kGateScan  = 0x1c,
    kScanCtrl  = 0x20,
    kScanData  = 0x24,
    kPrbsErr   = 0x28,
    kScanShort = 0x34,
    kReadLost  = 0x38,
    kTrimBase  = 0x40,
};

enum Stage { kStageNone = 0, kStageOffset = 1, kStageCentre = 2, kStageGate = 3, kStageFine = 4, kStageVref = 5 };

const char *stage_name(int stage);
const char *class_name(int result_class);

struct Status {
    bool busy = false;
    bool done = false;
    bool fail = false;
    int failed_stage = 0;
    int result_class = 0;
    bool read_refused = false;
    bool read_overlap = false;
    bool short_burst_seen = false;
    bool selftest_busy = false;
    bool selftest_done = false;
    bool centre_from_code0 = false;
    bool read_lost = false;
};

Status decode_status(std::uint32_t value);
std::string status_text(const Status &status);

// ----------------------------------------------------------------------------
// Trained codes
// ----------------------------------------------------------------------------

struct Trained {
    Status status;
    int rl = 0;
    int gate_offset = 0;
    int even_code = 0;
    int odd_code = 0;
    int vref_code = 0;
    std::array<int, kDqCount> trim_even{};
    std::array<int, kDqCount> trim_odd{};
    std::uint32_t train_wck = 0;
    std::uint32_t centre = 0;
    std::uint32_t gate_scan = 0;
};

// Result of every stage as the STATUS register gives it
std::vector<std::pair<std::string, std::string>> stage_results(const Status &status);

// Codes file for the transistor lane, keys of the lane's code tables first
std::string codes_text(const Trained &trained, double dram_latency_ps, const std::string &params_path);

// ----------------------------------------------------------------------------
// Trial trace
// ----------------------------------------------------------------------------

// One trial, judged from the words against the DRAM's bits
struct TrialRow {
    long cycle = 0;
    std::string stage;
    int value = 0;
    int even_code = 0;
    int odd_code = 0;
    int reads = 0;
    int words = 0;
    int word_errors = 0;
    int even_bit_errors = 0;
    int odd_bit_errors = 0;
    bool pass = false;
};

std::string trace_csv(const std::vector<TrialRow> &rows);

// ----------------------------------------------------------------------------
// Command lines
// ----------------------------------------------------------------------------

// --key value pairs, every key one of `known` and given once
std::map<std::string, std::string> parse_options(const std::vector<std::string> &args,
                                                 const std::vector<std::string> &known);

}  // namespace kg::link
