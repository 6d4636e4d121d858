// Closed-loop measures
#pragma once

#include <cstddef>
#include <stdexcept>
#include <vector>

namespace gladyn {

struct MeasureError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

struct Spur {
  double dbc = 0.0;
  double cycles_per_sample = 0.0;
};

struct Residual {
  double mean = 0.0;
  double largest = 0.0;
};

std::vector<double> sliding_means(const std::vector<double>& samples, std::size_t window);
double settling_time(const std::vector<double>& samples, double period, std::size_t window, double target,
                     double tolerance);
double largest_window_error(const std::vector<double>& samples, std::size_t window, double target);
std::vector<double> phase_deviation(const std::vector<double>& frequencies, double f_ref, double ratio);
Spur largest_spur(const std::vector<double>& phase);
Residual residual_about_mean(const std::vector<double>& values);

}  // namespace gladyn
