// ============================================================================
// energy.cpp : energy per bit from supply currents
// ============================================================================
#include "options.hpp"
#include "wave.hpp"

#include <algorithm>
#include <iostream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

struct Supply {
    std::string column;
    double volts;
    double share;
};

Supply parse_supply(const std::string& text)
{
    auto last = text.rfind(':');
    auto middle = last == std::string::npos || last == 0 ? std::string::npos : text.rfind(':', last - 1);
    if (middle == std::string::npos || middle == 0)
        throw std::runtime_error("--supply needs NAME:VOLTS:SHARE, got '" + text + "'");
    Supply supply{text.substr(0, middle), parse_number(text.substr(middle + 1, last - middle - 1), "--supply volts"),
                  parse_number(text.substr(last + 1), "--supply share")};
    if (supply.share < 0)
        throw std::runtime_error("--supply share must not be negative");
    return supply;
}

double integral(const std::vector<double>& time, const std::vector<double>& values, double from, double to)
{
    double sum = 0;
    double last_time = from;
    double last_value = value_at(time, values, from);
    for (auto row = std::upper_bound(time.begin(), time.end(), from); row != time.end() && *row < to; ++row) {
        double value = values[static_cast<std::size_t>(row - time.begin())];
        sum += 0.5 * (value + last_value) * (*row - last_time);
        last_time = *row;
        last_value = value;
    }
    return sum + 0.5 * (value_at(time, values, to) + last_value) * (to - last_time);
}

int run(int argc, char** argv)
{
    Options options(argc, argv, {"wave", "supply", "from-s", "to-s", "bits"});
    double from = options.number("from-s");
    double to = options.number("to-s");
    long bits = options.integer("bits");
    if (bits <= 0)
        throw std::runtime_error("--bits must be positive");
    if (!(to > from))
        throw std::runtime_error("need to-s > from-s");
    std::vector<Supply> supplies;
    for (const auto& text : options.all("supply"))
        supplies.push_back(parse_supply(text));
    if (supplies.empty())
        throw std::runtime_error("at least one --supply is required");

    Wave wave = read_wave(options.text("wave"));
    const auto& time = wave.time();
    if (from < time.front() || to > time.back())
        throw std::runtime_error("window lies outside the waveform");

    // ngspice reports a delivering source's current as negative
    double weighted = 0;
    std::vector<double> powers;
    for (const auto& supply : supplies) {
        double delivered = -supply.volts * integral(time, wave.column(supply.column), from, to);
        weighted += supply.share * delivered;
        powers.push_back(delivered / (to - from));
    }

    print_figure("energy_pj_per_bit", weighted / static_cast<double>(bits) * 1e12);
    print_figure("power_mw", weighted / (to - from) * 1e3);
    for (std::size_t i = 0; i < powers.size(); ++i)
        print_figure("power_" + std::to_string(i) + "_mw", powers[i] * 1e3);
    return 0;
}

}

int main(int argc, char** argv)
{
    try {
        return run(argc, argv);
    } catch (const std::exception& error) {
        std::cerr << "energy: " << error.what() << "\n";
        return 1;
    }
}
