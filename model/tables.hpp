// ============================================================================
// tables.hpp : block tables of one corner, read and checked
// ============================================================================
#pragma once

#include <array>
#include <stdexcept>
#include <string>
#include <vector>

class TableError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// ----------------------------------------------------------------------------
// One table file
// ----------------------------------------------------------------------------

struct Table {
    std::string path;
    std::string name;
    std::string corner;
    std::vector<std::string> columns;
    std::vector<std::vector<double>> rows;
    std::vector<int> lines;

    std::vector<double> column(std::size_t index) const;
};

Table read_table(const std::string& path, const std::string& name, const std::string& corner,
                 const std::vector<std::string>& columns);

void write_table(const std::string& path, const std::string& name, const std::string& corner,
                 const std::vector<std::string>& columns, const std::vector<std::vector<double>>& rows);

// ----------------------------------------------------------------------------
// All tables of a corner
// ----------------------------------------------------------------------------

constexpr int trip_codes    = 64;
constexpr int deskew_codes  = 32;
constexpr int coarse_codes  = 16;
constexpr int fine_codes    = 16;
constexpr int strobe_codes  = coarse_codes * fine_codes;

struct Pulse {
    double step_ps = 0;
    std::vector<double> pad_mv;
    std::vector<double> difference_mv;

    double length_ps() const { return step_ps * static_cast<double>(pad_mv.size()); }
};

struct Tables {
    std::string corner;

    Pulse victim;
    Pulse neighbour_a;
    Pulse neighbour_b;

    std::array<double, trip_codes> trip_rise_mv{};
    std::array<double, trip_codes> trip_fall_mv{};

    std::vector<double> overdrive_mv;
    std::vector<double> receiver_rise_ps;
    std::vector<double> receiver_fall_ps;

    std::array<double, deskew_codes> deskew_rise_ps{};
    std::array<double, deskew_codes> deskew_fall_ps{};

    std::array<double, strobe_codes> clk_ps{};
    std::array<double, strobe_codes> clkb_ps{};

    std::array<double, 2> setup_ps{};
    std::array<double, 2> hold_ps{};

    double receiver_delay_ps(int level, double overdrive) const;
    double strobe_ps(int coarse, int fine, bool odd) const;
};

Tables load_tables(const std::string& folder, const std::string& corner);

// Checks shared by the loader and by tables built in memory
void check_tables(const Tables& tables);
