// -----------------------------------------------------------------------------
// waveform.hpp -- simulator table reading and edge timing
// -----------------------------------------------------------------------------
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace scuclk {

struct MeasureError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.
class Table {
public:
    static Table read(const std::string& path);
    static Table parse(const std::string& text, const std::string& origin);

    const std::vector<double>& column(const std::string& name) const;
    const std::vector<std::string>& column_names() const { return names; }
    const std::vector<double>& time() const { return column_data.front(); }
    std::size_t rows() const { return column_data.empty() ? 0 : column_data.front().size(); }

private:
    std::vector<std::string> names;
    std::vector<std::vector<double>> column_data;
};

enum class Edge { rising, falling };

// Times at which the signal crosses the threshold in the given direction,
// linearly interpolated between samples.
std::vector<double> crossings(const std::vector<double>& time,
                              const std::vector<double>& value,
                              double threshold, Edge edge);

// Mean frequency from the first to the last of a list of like edges.
double mean_frequency(const std::vector<double>& edges);

// Time average of value over [from, to] by the trapezoid rule.
double time_average(const std::vector<double>& time,
                    const std::vector<double>& value,
                    double from, double to);

}  // namespace scuclk
