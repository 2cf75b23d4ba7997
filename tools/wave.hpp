// ============================================================================
// wave.hpp : ngspice wrdata waveform files and threshold crossings
// ============================================================================
#pragma once

#include <limits>
#include <string>
#include <vector>

struct Wave {
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    const std::vector<double>& column(const std::string& name) const;
    const std::vector<double>& time() const { return column("time"); }
    std::size_t rows() const { return columns.empty() ? 0 : columns.front().size(); }
};

Wave read_wave(const std::string& path);

enum class Edge { rising, falling, both };

double value_at(const std::vector<double>& time, const std::vector<double>& values, double when);

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& values,
                              double threshold, Edge edge,
                              double from = -std::numeric_limits<double>::infinity(),
                              double to = std::numeric_limits<double>::infinity());
