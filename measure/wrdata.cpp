#include "wrdata.hpp"

#include <cctype>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>

namespace bridl {

namespace {

std::string lower(const std::string& text)
{
    std::string result = text;
    for (char& c : result)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return result;
}

std::string node_of(const std::string& name)
{
    std::string folded = lower(name);
    if (folded.size() > 3 && folded.compare(0, 2, "v(") == 0 && folded.back() == ')')
        return folded.substr(2, folded.size() - 3);
    return folded;
}

void split(const std::string& line, std::vector<std::string>& tokens)
{
    tokens.clear();
    std::size_t i = 0;
    while (i < line.size()) {
        while (i < line.size() && std::isspace(static_cast<unsigned char>(line[i])))
            ++i;
        std::size_t start = i;
        while (i < line.size() && !std::isspace(static_cast<unsigned char>(line[i])))
            ++i;
        if (i > start)
            tokens.emplace_back(line, start, i - start);
    }
}

bool parse_number(const std::string& token, double& value)
{
    const char* begin = token.c_str();
    char* end = nullptr;
    value = std::strtod(begin, &end);
    return end != begin && *end == '\0' && std::isfinite(value);
}

std::string where(const std::string& source, std::size_t line)
{
    return source + ":" + std::to_string(line) + ": ";
}

}  // namespace

const std::vector<double>& Waveform::at(const std::string& name) const
{
    auto found = vectors.find(name);
    if (found == vectors.end())
        throw MeasureError("vector '" + name + "' was not read");
    return found->second;
}

std::size_t find_vector(const std::vector<std::string>& header, const std::string& name)
{
    for (std::size_t i = 0; i < header.size(); ++i)
        if (lower(header[i]) == lower(name))
            return i;

    std::size_t match = header.size();
    for (std::size_t i = 0; i < header.size(); ++i) {
        if (node_of(header[i]) != node_of(name))
            continue;
        if (match != header.size())
            throw MeasureError("'" + name + "' matches both '" + header[match] + "' and '" + header[i] + "'");
        match = i;
    }
    if (match == header.size()) {
        std::string known;
        for (std::size_t i = 1; i < header.size(); ++i)
            known += (i > 1 ? " " : "") + header[i];
        throw MeasureError("no vector '" + name + "' in the header (it has: " + known + ")");
    }
    return match;
}

Waveform read_wrdata(std::istream& in, const std::string& source, const std::vector<std::string>& names)
{
    Waveform wave;
    std::string line;
    std::vector<std::string> tokens;
    std::size_t line_number = 0;

    // header
    while (std::getline(in, line)) {
        ++line_number;
        split(line, tokens);
        if (!tokens.empty())
            break;
    }
    if (tokens.empty())
        throw MeasureError(source + ": file is empty");

    double number = 0.0;
    if (parse_number(tokens[0], number))
        throw MeasureError(where(source, line_number) + "no header line of vector names (write the file with set wr_vecnames)");
    if (lower(tokens[0]) != "time")
        throw MeasureError(where(source, line_number) + "header begins with '" + tokens[0] + "', not 'time'");
    if (tokens.size() < 2)
        throw MeasureError(where(source, line_number) + "header names no vectors besides time");
    for (std::size_t i = 0; i < tokens.size(); ++i)
        for (std::size_t j = 0; j < i; ++j)
            if (lower(tokens[i]) == lower(tokens[j]))
                throw MeasureError(where(source, line_number) + "'" + tokens[i] +
                                   "' appears twice in the header (write the file with set wr_singlescale)");
    wave.header = tokens;

    std::vector<std::pair<std::size_t, std::vector<double>*>> wanted;
    for (const std::string& name : names) {
        std::size_t column = find_vector(wave.header, name);
        if (wave.vectors.count(name) == 0)
            wanted.emplace_back(column, &wave.vectors[name]);
    }

    // rows
    std::vector<double> row(wave.header.size());
    while (std::getline(in, line)) {
        ++line_number;
        split(line, tokens);
        if (tokens.empty())
            continue;
        if (tokens.size() != wave.header.size())
            throw MeasureError(where(source, line_number) + std::to_string(tokens.size()) + " values, but the header names " +
                               std::to_string(wave.header.size()));
        for (std::size_t i = 0; i < tokens.size(); ++i)
            if (!parse_number(tokens[i], row[i]))
                throw MeasureError(where(source, line_number) + "'" + tokens[i] + "' is not a finite number");
        if (!wave.time.empty() && !(row[0] > wave.time.back())) {
            std::ostringstream message;
            message << where(source, line_number) << "time " << row[0] << " s does not increase on " << wave.time.back() << " s";
            throw MeasureError(message.str());
        }
        wave.time.push_back(row[0]);
        for (auto& [column, values] : wanted)
            values->push_back(row[column]);
    }
    if (in.bad())
        throw MeasureError(source + ": read failed");
    if (wave.time.empty())
        throw MeasureError(source + ": header but no data rows");
    return wave;
}

Waveform load_wrdata(const std::string& path, const std::vector<std::string>& names)
{
    std::error_code error;
    if (std::filesystem::is_directory(path, error))
        throw MeasureError(path + ": is a directory");
    std::ifstream file(path);
    if (!file)
        throw MeasureError(path + ": cannot open file");
    return read_wrdata(file, path, names);
}

}  // namespace bridl
