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
int command_step(const LoopParams& params, int ratio, int band, double vstart_v, double step_s, int cycles,
                 std::ostream& out);
int command_transfer(const LoopParams& params, int ratio, int band, double vlock_v,
                     const std::vector<double>& offsets_hz, std::ostream& out);

// Parameter groups each command reads
constexpr unsigned kCheckNeeds = kNeedDivider | kNeedLimit;
constexpr unsigned kColdstartNeeds = kNeedAll;
constexpr unsigned kHoldoverNeeds = kNeedAll;
constexpr unsigned kMarginNeeds = kNeedFilter | kNeedRing | kNeedDetector | kCheckNeeds;
constexpr unsigned kStepNeeds = kNeedFilter | kNeedRing | kNeedPump | kNeedDetector | kNeedDelay;
constexpr unsigned kTransferNeeds = kNeedFilter | kNeedRing | kNeedDetector;

// Command line entry, shared by the program and its tests
int run_model(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}  // namespace txpll
