// The phase_error command, callable from tests
#pragma once

#include <ostream>
#include <string>
#include <vector>

namespace bridl {

constexpr int exit_measure_failed = 1;
constexpr int exit_bad_arguments = 2;

int run_phase_error(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}  // namespace bridl
