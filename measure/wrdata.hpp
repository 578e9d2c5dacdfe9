// Reader for ngspice wrdata files written with wr_singlescale and wr_vecnames
#pragma once

#include <istream>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace bridl {

class MeasureError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

struct Waveform {
    std::vector<std::string> header;
    std::vector<double> time;
    std::map<std::string, std::vector<double>> vectors;

    const std::vector<double>& at(const std::string& name) const;
};

// Index of a vector in the header. An exact match (ignoring case) wins,
// otherwise "v(node)" and "node" are taken as the same vector.
std::size_t find_vector(const std::vector<std::string>& header, const std::string& name);

Waveform read_wrdata(std::istream& in, const std::string& source, const std::vector<std::string>& names);
Waveform load_wrdata(const std::string& path, const std::vector<std::string>& names);

}  // namespace bridl
