// ============================================================================
// tables.cpp : block tables of one corner, read and checked
// ============================================================================
#include "tables.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>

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

std::string join(const std::vector<std::string>& words)
{
    std::string text;
    for (const auto& word : words)
        text += (text.empty() ? "" : " ") + word;
    return text;
}

std::string format(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

[[noreturn]] void fail(const Table& table, int line, const std::string& message)
{
    std::string where = table.path;
    if (line > 0)
        where += " line " + std::to_string(line);
    throw TableError(where + ": " + message);
}

bool parse(const std::string& text, double& value)
{
    const char* begin = text.c_str();
    char* end = nullptr;
    errno = 0;
    value = std::strtod(begin, &end);
    bool overflow = errno == ERANGE && std::fabs(value) > 1.0;
    return end != begin && *end == '\0' && !overflow && std::isfinite(value);
}

// ============================================================================
// Shape checks
// ============================================================================

void check_count(const Table& table, std::size_t count)
{
    if (table.rows.size() != count)
        fail(table, 0, std::to_string(count) + " rows expected, found " + std::to_string(table.rows.size()));
}

void check_index(const Table& table, std::size_t row, std::size_t column, int expected)
{
    double found = table.rows[row][column];
    if (found != expected)
        fail(table, table.lines[row], table.columns[column] + " " + format(found) + " where "
                                          + std::to_string(expected) + " was expected");
}

void check_codes(const Table& table, std::size_t count)
{
    check_count(table, count);
    for (std::size_t row = 0; row < count; ++row)
        check_index(table, row, 0, static_cast<int>(row));
}

// A missing row of a pulse shows as a doubled step, so the step is held to
// a part in a thousand of the first one.
double check_time_axis(const Table& table)
{
    if (table.rows.size() < 2)
        fail(table, 0, "at least 2 rows expected, found " + std::to_string(table.rows.size()));
    if (std::fabs(table.rows[0][0]) > 1e-9)
        fail(table, table.lines[0], "time must start at 0, found " + format(table.rows[0][0]));

    for (std::size_t row = 1; row < table.rows.size(); ++row)
        if (!(table.rows[row][0] > table.rows[row - 1][0]))
            fail(table, table.lines[row], "time does not increase (" + format(table.rows[row - 1][0]) + " then "
                                              + format(table.rows[row][0]) + ")");

    double step = table.rows[1][0] - table.rows[0][0];
    for (std::size_t row = 1; row < table.rows.size(); ++row) {
        double delta = table.rows[row][0] - table.rows[row - 1][0];
        if (std::fabs(delta - step) > 1e-3 * step)
            fail(table, table.lines[row], "time step " + format(delta) + " ps differs from the table's step of "
                                              + format(step) + " ps (missing or extra row)");
    }
    return step;
}

void check_increasing(const Table& table, std::size_t column)
{
    for (std::size_t row = 1; row < table.rows.size(); ++row)
        if (!(table.rows[row][column] > table.rows[row - 1][column]))
            fail(table, table.lines[row], table.columns[column] + " does not increase");
}

Pulse read_pulse(const std::string& folder, const std::string& name, const std::string& corner)
{
    Table table = read_table(folder + "/" + name + ".txt", name, corner, {"time_ps", "pad_mv", "difference_mv"});
    Pulse pulse;
    pulse.step_ps = check_time_axis(table);
    pulse.pad_mv = table.column(1);
    pulse.difference_mv = table.column(2);
    return pulse;
}

}

// ============================================================================
// Table files
// ============================================================================

std::vector<double> Table::column(std::size_t index) const
{
    std::vector<double> values;
    values.reserve(rows.size());
    for (const auto& row : rows)
        values.push_back(row.at(index));
    return values;
}

Table read_table(const std::string& path, const std::string& name, const std::string& corner,
                 const std::vector<std::string>& columns)
{
    Table table;
    table.path = path;
    std::ifstream file(path);
    if (!file)
        fail(table, 0, "cannot open the table file");

    // header
    std::string line;
    int line_number = 0;
    std::vector<std::string> header;
    while (header.empty() && std::getline(file, line)) {
        ++line_number;
        header = split(line);
    }
    std::string expected = "# table " + name + " corner " + corner + " columns " + join(columns);
    if (header.size() < 6 || header[0] != "#" || header[1] != "table" || header[3] != "corner"
        || header[5] != "columns")
        fail(table, line_number, "header must read '" + expected + "'");
    table.name = header[2];
    table.corner = header[4];
    table.columns.assign(header.begin() + 6, header.end());
    if (table.name != name)
        fail(table, line_number, "table is '" + table.name + "', expected '" + name + "'");
    if (table.corner != corner)
        fail(table, line_number, "corner is '" + table.corner + "', expected '" + corner + "'");
    if (table.columns != columns)
        fail(table, line_number, "columns are '" + join(table.columns) + "', expected '" + join(columns) + "'");

    // rows
    while (std::getline(file, line)) {
        ++line_number;
        auto fields = split(line);
        if (fields.empty())
            continue;
        // A file cut inside its last number still parses, so the last line
        // must end as every line that the bench writes does.
        if (file.eof())
            fail(table, line_number, "last line has no line end (file cut short)");
        if (fields.size() != columns.size())
            fail(table, line_number,
                 std::to_string(fields.size()) + " fields, expected " + std::to_string(columns.size()));
        std::vector<double> row(fields.size());
        for (std::size_t i = 0; i < fields.size(); ++i)
            if (!parse(fields[i], row[i]))
                fail(table, line_number, "'" + fields[i] + "' is not a number");
        table.rows.push_back(row);
        table.lines.push_back(line_number);
    }
    if (table.rows.empty())
        fail(table, 0, "no rows after the header");
    return table;
}

void write_table(const std::string& path, const std::string& name, const std::string& corner,
                 const std::vector<std::string>& columns, const std::vector<std::vector<double>>& rows)
{
    std::ofstream file(path);
    if (!file)
        throw TableError(path + ": cannot write the table file");
    file << "# table " << name << " corner " << corner << " columns " << join(columns) << "\n";
    char text[40];
    for (const auto& row : rows) {
        for (std::size_t i = 0; i < row.size(); ++i) {
            std::snprintf(text, sizeof text, "%s%.9g", i ? " " : "", row[i]);
            file << text;
        }
        file << "\n";
    }
}

// ============================================================================
// Tables of a corner
// ============================================================================

Tables load_tables(const std::string& folder, const std::string& corner)
{
    Tables tables;
    tables.corner = corner;

    // pulse responses
    tables.victim = read_pulse(folder, "pulse_victim", corner);
    tables.neighbour_a = read_pulse(folder, "pulse_neighbour_a", corner);
    tables.neighbour_b = read_pulse(folder, "pulse_neighbour_b", corner);

    // receiver
    Table trip = read_table(folder + "/trip.txt", "trip", corner, {"code", "rise_mv", "fall_mv"});
    check_codes(trip, trip_codes);
    for (int code = 0; code < trip_codes; ++code) {
        tables.trip_rise_mv[code] = trip.rows[code][1];
        tables.trip_fall_mv[code] = trip.rows[code][2];
    }

    Table receiver = read_table(folder + "/receiver_delay.txt", "receiver_delay", corner,
                                {"overdrive_mv", "rise_ps", "fall_ps"});
    check_increasing(receiver, 0);
    tables.overdrive_mv = receiver.column(0);
    tables.receiver_rise_ps = receiver.column(1);
    tables.receiver_fall_ps = receiver.column(2);

    // deskew, strobe and sampler
    Table deskew = read_table(folder + "/deskew.txt", "deskew", corner, {"code", "rise_ps", "fall_ps"});
    check_codes(deskew, deskew_codes);
    for (int code = 0; code < deskew_codes; ++code) {
        tables.deskew_rise_ps[code] = deskew.rows[code][1];
        tables.deskew_fall_ps[code] = deskew.rows[code][2];
    }

    Table strobe = read_table(folder + "/strobe.txt", "strobe", corner, {"coarse", "fine", "clk_ps", "clkb_ps"});
    check_count(strobe, strobe_codes);
    for (int row = 0; row < strobe_codes; ++row) {
        check_index(strobe, row, 0, row / fine_codes);
        check_index(strobe, row, 1, row % fine_codes);
        tables.clk_ps[row] = strobe.rows[row][2];
        tables.clkb_ps[row] = strobe.rows[row][3];
    }

    Table sampler = read_table(folder + "/sampler.txt", "sampler", corner, {"data", "setup_ps", "hold_ps"});
    check_codes(sampler, 2);
    for (int data = 0; data < 2; ++data) {
        tables.setup_ps[data] = sampler.rows[data][1];
        tables.hold_ps[data] = sampler.rows[data][2];
    }

    try {
        check_tables(tables);
    } catch (const TableError& error) {
        throw TableError(folder + ": " + error.what());
    }
    return tables;
}

void check_tables(const Tables& tables)
{
    for (const Pulse* pulse : {&tables.victim, &tables.neighbour_a, &tables.neighbour_b}) {
        if (!(pulse->step_ps > 0) || pulse->pad_mv.size() < 2 || pulse->pad_mv.size() != pulse->difference_mv.size())
            throw TableError("a pulse response needs a positive step and at least 2 points in both columns");
        if (std::fabs(pulse->step_ps - tables.victim.step_ps) > 1e-3 * tables.victim.step_ps)
            throw TableError("the neighbours' pulse responses must share the victim's time step");
    }

    std::size_t points = tables.overdrive_mv.size();
    if (points == 0 || tables.receiver_rise_ps.size() != points || tables.receiver_fall_ps.size() != points)
        throw TableError("the receiver delay needs at least one row with both sides");
    for (std::size_t i = 1; i < points; ++i)
        if (!(tables.overdrive_mv[i] > tables.overdrive_mv[i - 1]))
            throw TableError("the receiver delay's overdrive must increase");

    for (int data = 0; data < 2; ++data)
        if (tables.setup_ps[data] + tables.hold_ps[data] < 0)
            throw TableError("the sampler window (setup plus hold) is negative");
}

double Tables::receiver_delay_ps(int level, double overdrive) const
{
    const auto& delay = level ? receiver_rise_ps : receiver_fall_ps;
    if (overdrive <= overdrive_mv.front())
        return delay.front();
    if (overdrive >= overdrive_mv.back())
        return delay.back();
    std::size_t upper = static_cast<std::size_t>(
        std::upper_bound(overdrive_mv.begin(), overdrive_mv.end(), overdrive) - overdrive_mv.begin());
    double share = (overdrive - overdrive_mv[upper - 1]) / (overdrive_mv[upper] - overdrive_mv[upper - 1]);
    return delay[upper - 1] + share * (delay[upper] - delay[upper - 1]);
}

double Tables::strobe_ps(int coarse, int fine, bool odd) const
{
    int index = coarse * fine_codes + fine;
    return odd ? clkb_ps[index] : clk_ps[index];
}
