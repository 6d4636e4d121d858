// Model parameter file
#include "params.h"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <map>
#include <set>
#include <sstream>
#include <vector>

namespace gladyn {

namespace {

struct Line {
  std::string origin;
  int number = 0;
  std::string key;
  std::vector<std::string> fields;

  [[noreturn]] void fail(const std::string& message) const {
    throw ParamsError(origin + ":" + std::to_string(number) + ": " + key + ": " + message);
  }

  void expect_fields(std::size_t count) const {
    if (fields.size() != count)
      fail("expected " + std::to_string(count) + " fields, found " + std::to_string(fields.size()));
  }

  double number_at(std::size_t index) const { return to_number(fields.at(index)); }

  double to_number(const std::string& text) const {
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (text.empty() || end != text.c_str() + text.size() || !std::isfinite(value))
      fail("'" + text + "' is not a number");
    return value;
  }

  int code_at(std::size_t index, int limit) const {
    double value = number_at(index);
    if (value != std::floor(value) || value < 0 || value >= limit)
      fail("code '" + fields.at(index) + "' outside 0.." + std::to_string(limit - 1));
    return static_cast<int>(value);
  }
};

std::vector<Line> split_lines(const std::string& text, const std::string& origin) {
  std::vector<Line> lines;
  std::istringstream stream(text);
  std::string raw;
  int number = 0;
  while (std::getline(stream, raw)) {
    ++number;
    raw = raw.substr(0, raw.find('#'));
    std::istringstream words(raw);
    Line line{origin, number, "", {}};
    if (!(words >> line.key))
      continue;
    for (std::string word; words >> word;)
      line.fields.push_back(word);
    lines.push_back(line);
  }
  return lines;
}

// Read one band line of V:F pairs
LinearTable band_table(const Line& line) {
  std::vector<double> volts, hertz;
  for (std::size_t i = 1; i < line.fields.size(); ++i) {
    const std::string& pair = line.fields[i];
    std::size_t colon = pair.find(':');
    if (colon == std::string::npos)
      line.fail("'" + pair + "' is not V:F");
    volts.push_back(line.to_number(pair.substr(0, colon)));
    hertz.push_back(line.to_number(pair.substr(colon + 1)));
  }
  if (volts.size() < 2)
    line.fail("at least two points needed");
  try {
    return LinearTable(volts, hertz);
  } catch (const std::invalid_argument& error) {
    line.fail(error.what());
  }
}

class Reader {
public:
  Reader(Params& params) : params_(params) {}

  void read(const Line& line) {
    auto handler = handlers().find(line.key);
    if (handler == handlers().end())
      line.fail("unknown key");
    bool repeated = line.key == "band" || line.key == "pump" || line.key == "dtc" || noise_table(line.key);
    if (!repeated && !seen_.insert(line.key).second)
      line.fail("given twice");
    handler->second(*this, line);
  }

  void finish(const std::string& origin) {
    for (const auto& entry : handlers())
      if (!seen_.count(entry.first) && entry.first != "band" && entry.first != "pump" && entry.first != "dtc" &&
          !noise_key(entry.first))
        throw ParamsError(origin + ": missing key " + entry.first);
    finish_noise(origin);
    bool any_band = false;
    for (int b = 0; b < kBands; ++b)
      any_band = any_band || !params_.bands[b].empty();
    if (!any_band)
      throw ParamsError(origin + ": missing key band");
    for (int code = 0; code < kPumpCodes; ++code)
      if (!pump_seen_.count(code))
        throw ParamsError(origin + ": missing key pump " + std::to_string(code));
    if (dtc_codes_.size() < 2)
      throw ParamsError(origin + ": missing key dtc (at least two codes)");
    try {
      params_.dtc = LinearTable(dtc_codes_, dtc_delays_);
    } catch (const std::invalid_argument& error) {
      throw ParamsError(origin + ": dtc: " + error.what());
    }
  }

private:
  using Handler = std::function<void(Reader&, const Line&)>;

  static const std::map<std::string, Handler>& handlers() {
    static const std::map<std::string, Handler> table = {
        {"corner", [](Reader& r, const Line& l) { l.expect_fields(1); r.params_.corner = l.fields[0]; }},
        {"source", [](Reader& r, const Line& l) { l.expect_fields(1); r.params_.source = l.fields[0]; }},
        {"vdd", [](Reader& r, const Line& l) { r.params_.vdd = positive(l); }},
        {"f_ref", [](Reader& r, const Line& l) { r.params_.f_ref = positive(l); }},
        {"filter", &Reader::filter},
        {"band", &Reader::band},
        {"tail_pole_hz", [](Reader& r, const Line& l) { r.params_.tail_pole_hz = non_negative(l); }},
        {"bias_relax", &Reader::bias_relax},
        {"pump", &Reader::pump},
        {"pump_fixed_c", [](Reader& r, const Line& l) { l.expect_fields(1); r.params_.pump_fixed_c = l.number_at(0); }},
        {"dtc", &Reader::dtc},
        {"tau_ad_s", [](Reader& r, const Line& l) { r.params_.tau_ad_s = positive(l); }},
        {"pfd_reset_s", [](Reader& r, const Line& l) { r.params_.pfd_reset_s = positive(l); }},
        {"bbpd_threshold_s", &Reader::bbpd},
        {"bbpd_trim_s", &Reader::bbpd_trim},
        {"preset_v", &Reader::preset},
        {"divider_delay_s", [](Reader& r, const Line& l) { r.params_.divider_delay_s = non_negative(l); }},
        {"noise_band", [](Reader& r, const Line& l) { l.expect_fields(1); r.params_.noise.band = l.code_at(0, kBands); }},
        {"noise_vctrl", [](Reader& r, const Line& l) { r.params_.noise.vctrl = positive(l); }},
        {"isf_rms", [](Reader& r, const Line& l) { r.params_.noise.isf_rms = positive(l); }},
        {"isf_mean", [](Reader& r, const Line& l) { l.expect_fields(1); r.params_.noise.isf_mean = l.number_at(0); }},
        {"noise_ring", &Reader::noise_point},
        {"noise_bias_ivco", &Reader::noise_point},
        {"noise_bias_vt", &Reader::noise_point},
        {"noise_filter", &Reader::noise_point},
        {"noise_cp", &Reader::noise_point},
        {"noise_dtc", &Reader::noise_point},
    };
    return table;
  }

  static double positive(const Line& line) {
    line.expect_fields(1);
    double value = line.number_at(0);
    if (!(value > 0))
      line.fail("must be positive");
    return value;
  }

  static double non_negative(const Line& line) {
    line.expect_fields(1);
    double value = line.number_at(0);
    if (value < 0)
      line.fail("must not be negative");
    return value;
  }

  void filter(const Line& line) {
    line.expect_fields(4);
    for (std::size_t i = 0; i < 4; ++i)
      if (!(line.number_at(i) > 0))
        line.fail("values must be positive");
    params_.r_zero = line.number_at(0);
    params_.c_loop = line.number_at(1);
    params_.c_shunt = line.number_at(2);
    params_.r_wide = line.number_at(3);
  }

  void band(const Line& line) {
    if (line.fields.empty())
      line.fail("band number missing");
    int b = line.code_at(0, kBands);
    if (!params_.bands[b].empty())
      line.fail("band " + std::to_string(b) + " given twice");
    params_.bands[b] = band_table(line);
  }

  // The ring must keep running at the offset, so the share lies above -1
  void bias_relax(const Line& line) {
    line.expect_fields(2);
    double share = line.number_at(0);
    double tau = line.number_at(1);
    if (!(share > -1.0))
      line.fail("share must lie above -1");
    if (!(tau > 0.0))
      line.fail("time constant must be positive");
    params_.bias_relax = {share, tau};
  }

  void pump(const Line& line) {
    line.expect_fields(5);
    int code = line.code_at(0, kPumpCodes);
    if (!pump_seen_.insert(code).second)
      line.fail("code " + std::to_string(code) + " given twice");
    params_.pump[code] = {line.number_at(1), line.number_at(2), line.number_at(3), line.number_at(4)};
  }

  void dtc(const Line& line) {
    line.expect_fields(2);
    dtc_codes_.push_back(line.code_at(0, 1024));
    dtc_delays_.push_back(line.number_at(1));
  }

  static bool noise_table(const std::string& key) {
    return key == "noise_ring" || key == "noise_bias_ivco" || key == "noise_bias_vt" || key == "noise_filter" ||
           key == "noise_cp" || key == "noise_dtc";
  }

  static bool noise_key(const std::string& key) {
    return noise_table(key) || key == "noise_band" || key == "noise_vctrl" || key == "isf_rms" || key == "isf_mean";
  }

  void noise_point(const Line& line) {
    line.expect_fields(2);
    double hertz = line.number_at(0);
    double value = line.number_at(1);
    if (!(hertz > 0.0) || !(value > 0.0))
      line.fail("frequency and PSD must be positive");
    auto& points = noise_points_[line.key];
    if (!points.first.empty() && !(hertz > points.first.back()))
      line.fail("frequencies must ascend");
    points.first.push_back(hertz);
    points.second.push_back(value);
  }

  // The noise items come all together or not at all
  void finish_noise(const std::string& origin) {
    std::vector<std::string> present, absent;
    for (const auto& entry : handlers())
      if (noise_key(entry.first))
        (seen_.count(entry.first) || noise_points_.count(entry.first) ? present : absent).push_back(entry.first);
    if (present.empty())
      return;
    if (!absent.empty())
      throw ParamsError(origin + ": missing key " + absent.front() + " beside the other noise items");
    NoiseParams& noise = params_.noise;
    for (auto& [key, points] : noise_points_) {
      if (points.first.size() < 2)
        throw ParamsError(origin + ": " + key + " needs two or more points");
      std::vector<double> logs_x, logs_y;
      for (std::size_t i = 0; i < points.first.size(); ++i) {
        logs_x.push_back(std::log10(points.first[i]));
        logs_y.push_back(std::log10(points.second[i]));
      }
      LinearTable table(logs_x, logs_y);
      if (key == "noise_ring")
        noise.ring = table;
      else if (key == "noise_bias_ivco")
        noise.bias_ivco = table;
      else if (key == "noise_bias_vt")
        noise.bias_vt = table;
      else if (key == "noise_filter")
        noise.filter = table;
      else if (key == "noise_cp")
        noise.pump = table;
      else if (key == "noise_dtc")
        noise.dtc = table;
      else
        throw std::logic_error("noise table " + key + " has no place");
    }
  }

  void bbpd(const Line& line) {
    line.expect_fields(2);
    params_.bbpd_threshold_s = {line.number_at(0), line.number_at(1)};
  }

  void bbpd_trim(const Line& line) {
    line.expect_fields(2);
    params_.bbpd_trim_step_s = line.number_at(0);
    params_.bbpd_trim_code = line.code_at(1, kTrimCodes);
  }

  void preset(const Line& line) {
    line.expect_fields(3);
    params_.preset_v = {line.number_at(0), line.number_at(1), line.number_at(2)};
  }

  Params& params_;
  std::set<std::string> seen_;
  std::set<int> pump_seen_;
  std::vector<double> dtc_codes_;
  std::vector<double> dtc_delays_;
  std::map<std::string, std::pair<std::vector<double>, std::vector<double>>> noise_points_;
};

}  // namespace

double Params::band_frequency(int band, double volts) const {
  const LinearTable& table = bands.at(static_cast<std::size_t>(band));
  if (table.empty())
    throw ParamsError("band " + std::to_string(band) + " has no tuning table");
  return table.value(volts);
}

bool Params::has_band(int band) const {
  return band >= 0 && band < kBands && !bands[static_cast<std::size_t>(band)].empty();
}

// The rows cover every band, while a step run needs only its own
void require_every_band(const Params& params) {
  for (int b = 0; b < kBands; ++b)
    if (!params.has_band(b))
      throw ParamsError(params.corner + " parameters: missing key band " + std::to_string(b));
}

Params parse_params(const std::string& text, const std::string& origin) {
  Params params;
  Reader reader(params);
  for (const Line& line : split_lines(text, origin))
    reader.read(line);
  reader.finish(origin);
  return params;
}

Params read_params(const std::string& path) {
  std::ifstream file(path);
  if (!file)
    throw ParamsError(path + ": cannot be read");
  std::ostringstream text;
  text << file.rdbuf();
  return parse_params(text.str(), path);
}

}  // namespace gladyn
