// -----------------------------------------------------------------------------
// flow_report.hpp -- figures read from the OpenROAD flow's reports
// -----------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

namespace scuclk {

// Violations left after detailed routing: the entries of the router's DRC
// report, which must agree with the last count in its log.
int route_violations(const std::string& drc_report, const std::string& route_log);
int route_violations_text(const std::string& drc_text, const std::string& log_text);

struct CornerSlack {
    double setup = 0;    // ns, worst over every path group
    double hold = 0;
    double worst() const { return setup < hold ? setup : hold; }
};

// Worst slack at each named corner from a report of sections
// "corner NAME path max|min", each an OpenSTA slack_only table.
std::map<std::string, CornerSlack> corner_slacks(const std::string& report,
                                                 const std::vector<std::string>& corners);
std::map<std::string, CornerSlack> corner_slacks_text(const std::string& text,
                                                      const std::vector<std::string>& corners);

struct Derates {
    double early = 1;
    double late = 1;
};

// Global timing derates set in a written SDC; a missing one fails.
Derates sdc_derates(const std::string& sdc);
Derates sdc_derates_text(const std::string& text);

}  // namespace scuclk
