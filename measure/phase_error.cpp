#include <exception>
#include <iostream>
#include <string>
#include <vector>

#include "cli.hpp"

int main(int argc, char** argv)
{
    try {
        std::vector<std::string> args(argv + 1, argv + argc);
        return bridl::run_phase_error(args, std::cout, std::cerr);
    } catch (const std::exception& error) {
        std::cerr << "phase_error: " << error.what() << "\n";
        return bridl::exit_measure_failed;
    }
}
