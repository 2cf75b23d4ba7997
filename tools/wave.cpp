// ============================================================================
// wave.cpp : ngspice wrdata waveform files and threshold crossings
// ============================================================================
#include "wave.hpp"
#include "options.hpp"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace {

std::vector<std::string> split(const std::string& line)
{
    std::istringstream stream(line);
    std::vector<std::string> fields;
    std::string field;
    while (stream >> field)
        fields.push_back(field);
    return fields;
}

std::string lower(std::string text)
{
    for (char& letter : text)
        letter = static_cast<char>(std::tolower(static_cast<unsigned char>(letter)));
    return text;
}

bool numeric(const std::string& text)
{
    try {
        parse_number(text, "");
        return true;
    } catch (const std::exception&) {
        return false;
    }
}

}

const std::vector<double>& Wave::column(const std::string& name) const
{
    for (std::size_t i = 0; i < names.size(); ++i)
        if (lower(names[i]) == lower(name))
            return columns[i];
    throw std::runtime_error("no column named '" + name + "'");
}

Wave read_wave(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("cannot open " + path);

    // header
    Wave wave;
    std::string line;
    std::size_t line_number = 0;
    while (wave.names.empty() && std::getline(file, line)) {
        ++line_number;
        wave.names = split(line);
    }
    if (wave.names.empty())
        throw std::runtime_error(path + ": empty file");
    for (const auto& name : wave.names)
        if (numeric(name))
            throw std::runtime_error(path + ": first line holds no column names");
    wave.columns.assign(wave.names.size(), {});

    // rows
    while (std::getline(file, line)) {
        ++line_number;
        auto fields = split(line);
        if (fields.empty())
            continue;
        std::string where = path + ":" + std::to_string(line_number);
        if (file.eof())
            throw std::runtime_error(where + ": last row has no line end, file cut short");
        if (fields.size() != wave.names.size())
            throw std::runtime_error(where + ": " + std::to_string(fields.size()) + " fields, expected "
                                     + std::to_string(wave.names.size()));
        for (std::size_t i = 0; i < fields.size(); ++i)
            wave.columns[i].push_back(parse_number(fields[i], where));
    }
    if (wave.rows() < 2)
        throw std::runtime_error(path + ": fewer than two rows");

    // ngspice repeats a time point at breakpoints, so only a step back fails
    const auto& time = wave.time();
    for (std::size_t i = 1; i < time.size(); ++i)
        if (!(time[i] >= time[i - 1]))
            throw std::runtime_error(path + ": time goes back after row " + std::to_string(i));
    if (!(time.back() > time.front()))
        throw std::runtime_error(path + ": time does not advance");
    return wave;
}

double value_at(const std::vector<double>& time, const std::vector<double>& values, double when)
{
    if (when < time.front() || when > time.back())
        throw std::runtime_error("time " + std::to_string(when) + " s lies outside the waveform");
    auto upper = std::upper_bound(time.begin(), time.end(), when);
    if (upper == time.end())
        return values.back();
    std::size_t i = static_cast<std::size_t>(upper - time.begin());
    double fraction = (when - time[i - 1]) / (time[i] - time[i - 1]);
    return values[i - 1] + fraction * (values[i] - values[i - 1]);
}

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& values,
                              double threshold, Edge edge, double from, double to)
{
    std::vector<double> found;
    for (std::size_t i = 1; i < time.size(); ++i) {
        bool below_before = values[i - 1] < threshold;
        bool below_after = values[i] < threshold;
        if (below_before == below_after)
            continue;
        bool rising = below_before;
        if ((edge == Edge::rising && !rising) || (edge == Edge::falling && rising))
            continue;
        double fraction = (threshold - values[i - 1]) / (values[i] - values[i - 1]);
        double when = time[i - 1] + fraction * (time[i] - time[i - 1]);
        if (when >= from && when <= to)
            found.push_back(when);
    }
    return found;
}
