// -----------------------------------------------------------------------------
// flow_bench.cpp -- routing and slack figures of the controller's flow
// -----------------------------------------------------------------------------
#include "flow_report.hpp"
#include "waveform.hpp"

#include <cstdio>
#include <exception>
#include <string>

using namespace scuclk;

namespace {

const char* const stage = "sky130hd/scuclk_ctrl/base";

// The specification asks for 5% on cells and nets, early and late.
constexpr double derate_margin = 0.05;

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 2) {
        std::fprintf(stderr, "usage: %s WORK_HOME\n", argv[0]);
        return 2;
    }
    std::string work = argv[1];
    std::string reports = work + "/reports/" + stage;
    std::string results = work + "/results/" + stage;
    std::string logs = work + "/logs/" + stage;

    try {
        int violations = route_violations(reports + "/5_route_drc.rpt", logs + "/5_2_route.log");

        Derates derates = sdc_derates(results + "/6_final.sdc");
        std::printf("derate in the final SDC: early %.3f, late %.3f\n", derates.early, derates.late);
        if (derates.early > 1 - derate_margin + 1e-9 || derates.late < 1 + derate_margin - 1e-9)
            throw MeasureError("the final SDC derates by less than 5%");

        auto slacks = corner_slacks(reports + "/6_corner_slack.rpt", {"slow", "fast"});
        for (const auto& [corner, slack] : slacks)
            std::printf("%s corner: worst setup %.3f ns, worst hold %.3f ns (routed, flow parasitics)\n",
                        corner.c_str(), slack.setup, slack.hold);

        std::printf("drc_violations = %d\n", violations);
        std::printf("slack_slow_ns = %.3f\n", slacks.at("slow").worst());
        std::printf("slack_fast_ns = %.3f\n", slacks.at("fast").worst());
    } catch (const std::exception& error) {
        std::fprintf(stderr, "flow bench: %s\n", error.what());
        return 1;
    }
    return 0;
}
