// Model commands
#pragma once

#include <ostream>
#include <string>
#include <vector>

#include "params.h"

namespace txpll {

// Each command prints its lines and figures to out and returns the exit status
int command_check(const LoopParams& params, std::ostream& out);
int command_coldstart(const LoopParams& params, const std::vector<int>& ratios, std::ostream& out);
int command_holdover(const LoopParams& params, std::ostream& out);
int command_margin(const LoopParams& params, std::ostream& out);
int command_searched(const LoopParams& params, std::ostream& out);

// A small_cycle of 0 or more moves every reference edge from that comparison on
// by small_step_s
int command_step(const LoopParams& params, int ratio, int band, double vstart_v, double step_s, int cycles,
                 std::ostream& out, double small_step_s = 0, int small_cycle = -1);
int command_transfer(const LoopParams& params, int ratio, int band, double vlock_v,
                     const std::vector<double>& offsets_hz, std::ostream& out);

// Parameter groups each command reads
constexpr unsigned kCheckNeeds = kNeedDivider | kNeedLimit;
constexpr unsigned kColdstartNeeds = kNeedAll;
constexpr unsigned kHoldoverNeeds = kNeedAll;
constexpr unsigned kMarginNeeds = kNeedFilter | kNeedRing | kNeedPump | kNeedGain | kCheckNeeds;
constexpr unsigned kSearchedNeeds = kNeedAll;
constexpr unsigned kStepNeeds = kNeedFilter | kNeedRing | kNeedPump | kNeedDetector | kNeedDelay;
constexpr unsigned kTransferNeeds = kNeedFilter | kNeedRing | kNeedPump | kNeedGain;

// Command line entry, shared by the program and its tests
int run_model(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}  // namespace txpll
