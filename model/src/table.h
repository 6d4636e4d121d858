// Piecewise-linear table
#pragma once

#include <vector>

namespace gladyn {

class LinearTable {
public:
  LinearTable() = default;
  LinearTable(std::vector<double> x, std::vector<double> y);

  double value(double x) const;
  double slope(double x) const;
  double inverse(double y) const;
  bool empty() const { return x_.empty(); }
  const std::vector<double>& x() const { return x_; }
  const std::vector<double>& y() const { return y_; }

private:
  std::size_t segment(double x) const;

  std::vector<double> x_;
  std::vector<double> y_;
};

}  // namespace gladyn
