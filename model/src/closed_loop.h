// Closed-loop figures
#pragma once

#include <functional>
#include <optional>
#include <string>
#include <vector>

#include "loop_analysis.h"
#include "loop_session.h"
#include "params.h"

namespace gladyn {

constexpr long kLockTimeoutCycles = 80000;
constexpr long kSettleCycles = 2000;
constexpr std::size_t kFrequencyWindow = 20;
constexpr double kFrequencyTolerance = 100e3;
constexpr double kHopRecord = 20e-6;

using Progress = std::function<void(const std::string&)>;

void start_locked(LoopSession& session, const StartSettings& settings, long settle);
std::optional<long> lock_lost_after(const LoopSession& session, std::size_t from);
double channel_grid(const Params& params);
double ideal_gain(const Params& params, double period);

struct ClosedLoopFigure {
  std::string name;
  std::function<Figure()> compute;
};

std::vector<ClosedLoopFigure> closed_loop_figures(const Params& params, const Progress& progress);
double residual_phase_rms(const Params& params, const Progress& progress, double low, double high);
std::vector<Figure> lms_figures(const Params& params, const Progress& progress, std::optional<int> band);

}  // namespace gladyn
