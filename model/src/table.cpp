// Piecewise-linear table
#include "table.h"

#include <algorithm>
#include <stdexcept>

namespace gladyn {

LinearTable::LinearTable(std::vector<double> x, std::vector<double> y) : x_(std::move(x)), y_(std::move(y)) {
  if (x_.size() < 2 || x_.size() != y_.size())
    throw std::invalid_argument("a table needs at least two points");
  for (std::size_t i = 1; i < x_.size(); ++i)
    if (!(x_[i] > x_[i - 1]))
      throw std::invalid_argument("table abscissae must ascend");
}

// Pick the segment, the end ones outside the table
std::size_t LinearTable::segment(double x) const {
  auto upper = std::upper_bound(x_.begin(), x_.end(), x);
  std::size_t index = static_cast<std::size_t>(upper - x_.begin());
  if (index == 0)
    return 0;
  return std::min(index - 1, x_.size() - 2);
}

double LinearTable::slope(double x) const {
  std::size_t i = segment(x);
  return (y_[i + 1] - y_[i]) / (x_[i + 1] - x_[i]);
}

double LinearTable::value(double x) const {
  std::size_t i = segment(x);
  return y_[i] + slope(x) * (x - x_[i]);
}

// Invert a table that rises monotonically
double LinearTable::inverse(double y) const {
  for (std::size_t i = 1; i < y_.size(); ++i)
    if (!(y_[i] > y_[i - 1]))
      throw std::domain_error("only a rising table can be inverted");
  std::size_t i = 0;
  while (i + 2 < y_.size() && y >= y_[i + 1])
    ++i;
  return x_[i] + (y - y_[i]) * (x_[i + 1] - x_[i]) / (y_[i + 1] - y_[i]);
}

}  // namespace gladyn
