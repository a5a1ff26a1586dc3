// -----------------------------------------------------------------------------
// test_flow.cpp -- known-answer tests of the flow report reader
// -----------------------------------------------------------------------------
#include "check.hpp"
#include "flow_report.hpp"

#include <string>

using namespace scuclk;
using namespace scuclk::test;

namespace {

const std::string cases_dir = SCUCLK_TEST_CASES;

const std::string route_log_clean =
    "[INFO DRT-0195] Start 1st optimization iteration.\n"
    "[INFO DRT-0199]   Number of violations = 227.\n"
    "[INFO DRT-0199]   Number of violations = 0.\n"
    "[INFO DRT-0198] Complete detail routing.\n";

const std::string route_log_three =
    "[INFO DRT-0199]   Number of violations = 41.\n"
    "[INFO DRT-0199]   Number of violations = 3.\n"
    "[INFO DRT-0198] Complete detail routing.\n";

const std::string drc_three =
    "violation type: Short\n"
    "\tsrcs: net:a net:b\n"
    "\tbbox = ( 10.1, 20.2 ) - ( 10.3, 20.5 ) on Layer met1\n"
    "violation type: Metal Spacing\n"
    "\tsrcs: net:c\n"
    "\tbbox = ( 1, 2 ) - ( 1.2, 2.1 ) on Layer met2\n"
    "violation type: Short\n"
    "\tsrcs: net:d net:e\n";

const std::string slack_header = "Group                                   Slack\n"
                                 "---------------------------------------------\n";

std::string section(const std::string& corner, const std::string& path, const std::string& rows)
{
    return "corner " + corner + " path " + path + "\n" + slack_header + rows + "\n";
}

// ============================================================================
// Cases
// ============================================================================
const Cases cases = {
    {"clean_route", [] {
        expect(route_violations_text("", route_log_clean) == 0, "empty DRC report after a clean log");
    }},
    {"three_violations", [] {
        expect(route_violations_text(drc_three, route_log_three) == 3, "three listed violations");
    }},
    {"route_count_disagrees", [] {
        expect_throws([] { route_violations_text("", route_log_three); }, "empty report against a log of 3");
        expect_throws([] { route_violations_text(drc_three, route_log_clean); }, "3 listed against a log of 0");
    }},
    {"route_log_unfinished", [] {
        expect_throws([] { route_violations_text("", "[INFO DRT-0199]   Number of violations = 0.\n"); },
                      "log without the completion line");
        expect_throws([] { route_violations_text("", ""); }, "empty log");
    }},
    {"drc_report_garbled", [] {
        expect_throws([] { route_violations_text("Error: router crashed\n", route_log_clean); },
                      "unread DRC line");
    }},
    {"corner_slack_known", [] {
        std::string text = "derate early 0.95 late 1.05\n" +
                           section("slow", "max", "asynchronous   2.143\npath delay   -0.776\nclk_ref   2.250\n") +
                           section("slow", "min", "asynchronous   0.432\nclk_ref   0.219\n") +
                           section("fast", "max", "clk_ref   10.611\nfb   3.091\n") +
                           section("fast", "min", "fb   0.098\nclk_ref   0.120\n");
        auto slacks = corner_slacks_text(text, {"slow", "fast"});
        expect_near(slacks.at("slow").setup, -0.776, 1e-9, "slow setup, a group with a space in its name");
        expect_near(slacks.at("slow").hold, 0.219, 1e-9, "slow hold");
        expect_near(slacks.at("slow").worst(), -0.776, 1e-9, "slow worst");
        expect_near(slacks.at("fast").setup, 3.091, 1e-9, "fast setup");
        expect_near(slacks.at("fast").worst(), 0.098, 1e-9, "fast worst is its hold");
    }},
    {"corner_slack_both_orders", [] {
        // the worse group first, then last; and the corners in either order
        std::string first = section("slow", "max", "a   -0.5\nb   0.7\n") + section("slow", "min", "a   0.2\n") +
                            section("fast", "max", "a   1.0\n") + section("fast", "min", "a   -0.1\nb   0.3\n");
        std::string last = section("fast", "max", "a   1.0\n") + section("fast", "min", "b   0.3\na   -0.1\n") +
                           section("slow", "max", "b   0.7\na   -0.5\n") + section("slow", "min", "a   0.2\n");
        for (const auto& text : {first, last}) {
            auto slacks = corner_slacks_text(text, {"slow", "fast"});
            expect_near(slacks.at("slow").worst(), -0.5, 1e-9, "slow worst");
            expect_near(slacks.at("fast").worst(), -0.1, 1e-9, "fast worst");
        }
    }},
    {"corner_slack_missing", [] {
        std::string only_slow = section("slow", "max", "a   1.0\n") + section("slow", "min", "a   0.1\n");
        expect_throws([&] { corner_slacks_text(only_slow, {"slow", "fast"}); }, "missing fast corner");
        std::string no_hold = only_slow + section("fast", "max", "a   1.0\n");
        expect_throws([&] { corner_slacks_text(no_hold, {"slow", "fast"}); }, "missing fast hold");
        std::string empty_section = only_slow + section("fast", "max", "") + section("fast", "min", "a   0.1\n");
        expect_throws([&] { corner_slacks_text(empty_section, {"slow", "fast"}); }, "section with no group");
        expect_throws([] { corner_slacks(cases_dir + "/no_such_report.rpt", {"slow"}); }, "missing file");
    }},
    {"corner_slack_garbled", [] {
        std::string text = section("slow", "max", "clk_ref   2.2x5\n") + section("slow", "min", "a   0.1\n");
        expect_throws([&] { corner_slacks_text(text, {"slow"}); }, "garbled slack");
        std::string unknown = section("typical", "max", "a   1\n");
        expect_throws([&] { corner_slacks_text(unknown, {"slow"}); }, "unknown corner");
        std::string twice = section("slow", "max", "a   1\n") + section("slow", "max", "a   2\n") +
                            section("slow", "min", "a   0.1\n");
        expect_throws([&] { corner_slacks_text(twice, {"slow"}); }, "section twice");
        expect_throws([] { corner_slacks_text("No paths found.\n", {"slow"}); }, "text before any section");
    }},
    {"sdc_derates", [] {
        auto derates = sdc_derates_text("create_clock -name a -period 20 [get_ports a]\n"
                                        "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n");
        expect_near(derates.early, 0.95, 1e-12, "early derate");
        expect_near(derates.late, 1.05, 1e-12, "late derate");
        expect_throws([] { sdc_derates_text("set_timing_derate -early 0.95\n"); }, "late derate missing");
        expect_throws([] { sdc_derates_text("set_timing_derate -early 0.95\nset_timing_derate -late x\n"); },
                      "garbled derate");
    }},
};

}  // namespace

int main(int argc, char** argv)
{
    return run_case(argc, argv, cases, "test_flow");
}
