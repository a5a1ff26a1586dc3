// -----------------------------------------------------------------------------
// check.hpp -- expectations and case dispatch of the test programs
// -----------------------------------------------------------------------------
#pragma once

#include "waveform.hpp"

#include <cmath>
#include <cstdio>
#include <exception>
#include <functional>
#include <map>
#include <string>

namespace scuclk::test {

inline int failures = 0;

inline void expect(bool condition, const std::string& what)
{
    if (!condition) {
        std::printf("FAILED: %s\n", what.c_str());
        ++failures;
    }
}

inline void expect_near(double value, double expected, double tolerance, const std::string& what)
{
    expect(std::fabs(value - expected) <= tolerance,
           what + ": " + std::to_string(value) + " against " + std::to_string(expected));
}

// The action must throw Error; any other exception escapes and fails the case.
template <typename Error = MeasureError, typename Action>
void expect_throws(Action action, const std::string& what)
{
    try {
        action();
    } catch (const Error&) {
        return;
    }
    expect(false, what + " did not fail");
}

using Cases = std::map<std::string, std::function<void()>>;

// Runs the case named on the command line; an exception fails it.
inline int run_case(int argc, char** argv, const Cases& cases, const char* program)
{
    if (argc != 2 || !cases.count(argv[1])) {
        std::printf("usage: %s CASE\n", program);
        return 2;
    }
    try {
        cases.at(argv[1])();
    } catch (const std::exception& error) {
        std::printf("FAILED: %s\n", error.what());
        ++failures;
    }
    std::printf("%s: %s\n", argv[1], failures ? "failed" : "passed");
    return failures ? 1 : 0;
}

}  // namespace scuclk::test
