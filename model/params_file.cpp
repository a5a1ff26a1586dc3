// -----------------------------------------------------------------------------
// params_file.cpp -- loop parameters saved for replay
// -----------------------------------------------------------------------------
#include "params_file.hpp"
#include "loop_sim.hpp"
#include "waveform.hpp"

#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <string>
#include <utility>

namespace scuclk::model {

void save_parameters(const LoopParams& params, const std::string& path)
{
    std::FILE* file = std::fopen(path.c_str(), "w");
    if (!file)
        throw MeasureError("cannot write " + path);
    std::fprintf(file, "# loop parameters measured by the bench model at %s (generated)\n", params.corner.c_str());
    std::fprintf(file, "corner %s\nsupply %.17g %.17g %.17g\n", params.corner.c_str(), params.vdd, params.temp,
                 params.reference);
    for (const auto* currents : {&params.pump.up, &params.pump.down}) {
        std::fprintf(file, "pump");
        for (double value : *currents)
            std::fprintf(file, " %.17g", value);
        std::fprintf(file, "\n");
    }
    auto write_values = [file](const std::string& head, const std::vector<double>& values) {
        std::fprintf(file, "%s", head.c_str());
        for (double value : values)
            std::fprintf(file, " %.17g", value);
        std::fprintf(file, "\n");
    };
    write_values("pump_output " + std::to_string(params.pump.output.size()), params.pump.output);
    write_values("pump_up_shape", params.pump.up_shape);
    write_values("pump_down_shape", params.pump.down_shape);
    const Filter& f = params.filter;
    std::fprintf(file, "filter %.17g %.17g %.17g %.17g %.17g\n", f.r1, f.c1, f.c2, f.r3, f.c3);
    std::fprintf(file, "timing %.17g %.17g\ntaps %.17g %.17g %.17g %.17g %.17g\n", params.pfd_reset,
                 params.divider_delay, params.tap_bottom, params.tap_low, params.tap_mid, params.tap_high,
                 params.tap_top);
    for (const RingTable* table : {&params.ring, &params.ring_other}) {
        std::fprintf(file, "ring %.17g %.17g\n", table->vdd, table->temp);
        for (int band = 0; band < 8; ++band) {
            const BandCurve& curve = table->band[band];
            std::fprintf(file, "band %d %.17g %zu", band, table->pushing[band], curve.control.size());
            for (std::size_t k = 0; k < curve.control.size(); ++k)
                std::fprintf(file, " %.17g %.17g", curve.control[k], curve.frequency[k]);
            std::fprintf(file, "\n");
        }
    }
    std::fclose(file);
}

LoopParams load_parameters(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw MeasureError("cannot read " + path);
    std::string line;
    do {
        if (!std::getline(file, line))
            throw MeasureError(path + ": empty");
    } while (line.rfind("#", 0) == 0);

    LoopParams params;
    std::istringstream first(line);
    std::string key;
    auto expect_key = [&](std::istream& in, const char* name) {
        if (!(in >> key) || key != name)
            throw MeasureError(path + ": expected " + name);
    };
    expect_key(first, "corner");
    first >> params.corner;
    expect_key(file, "supply");
    file >> params.vdd >> params.temp >> params.reference;
    for (auto* currents : {&params.pump.up, &params.pump.down}) {
        expect_key(file, "pump");
        for (double& value : *currents)
            file >> value;
    }
    std::size_t outputs = 0;
    expect_key(file, "pump_output");
    if (!(file >> outputs) || outputs < 2 || outputs > 1000)
        throw MeasureError(path + ": bad pump_output line");
    params.pump.output.resize(outputs);
    for (double& value : params.pump.output)
        file >> value;
    for (const auto& [key, shape] : {std::pair{"pump_up_shape", &params.pump.up_shape},
                                     std::pair{"pump_down_shape", &params.pump.down_shape}}) {
        expect_key(file, key);
        shape->resize(outputs);
        for (double& value : *shape)
            file >> value;
    }
    expect_key(file, "filter");
    file >> params.filter.r1 >> params.filter.c1 >> params.filter.c2 >> params.filter.r3 >> params.filter.c3;
    expect_key(file, "timing");
    file >> params.pfd_reset >> params.divider_delay;
    expect_key(file, "taps");
    file >> params.tap_bottom >> params.tap_low >> params.tap_mid >> params.tap_high >> params.tap_top;
    for (RingTable* table : {&params.ring, &params.ring_other}) {
        expect_key(file, "ring");
        file >> table->vdd >> table->temp;
        for (int band = 0; band < 8; ++band) {
            int index = -1;
            std::size_t points = 0;
            expect_key(file, "band");
            // the other end's table has no pushing, written as nan
            std::string pushing;
            file >> index >> pushing >> points;
            char* end = nullptr;
            table->pushing[band] = std::strtod(pushing.c_str(), &end);
            if (pushing.empty() || *end != '\0')
                throw MeasureError(path + ": bad pushing in band line " + std::to_string(band));
            if (!file || index != band || points > 1000)
                throw MeasureError(path + ": bad band line " + std::to_string(band));
            BandCurve& curve = table->band[band];
            curve.control.resize(points);
            curve.frequency.resize(points);
            for (std::size_t k = 0; k < points; ++k)
                file >> curve.control[k] >> curve.frequency[k];
        }
    }
    if (!file)
        throw MeasureError(path + ": garbled number");
    check_parameters(params);
    return params;
}

}  // namespace scuclk::model
