// ============================================================================
// burst_read.cpp : one training read of a burst, as the byte logic checks it
// ============================================================================
#include "options.hpp"
#include "wave.hpp"

#include <algorithm>
#include <cmath>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <vector>

namespace {

double level_at(const Wave& wave, const std::vector<double>& values, double when)
{
    const auto& time = wave.time();
    if (time.size() < 2 || when < time.front() || when > time.back())
        throw std::runtime_error("sample at " + std::to_string(when * 1e9) + " ns lies outside the waveform");
    auto after = std::upper_bound(time.begin(), time.end(), when);
    if (after == time.end())
        return values.back();
    std::size_t right = static_cast<std::size_t>(after - time.begin());
    std::size_t left = right - 1;
    double span = time[right] - time[left];
    double share = span > 0 ? (when - time[left]) / span : 0.0;
    return values[left] + (values[right] - values[left]) * share;
}

std::vector<double> offsets_from(const std::string& text)
{
    std::vector<double> offsets;
    std::stringstream items(text);
    std::string item;
    while (std::getline(items, item, ','))
        offsets.push_back(parse_number(item, "--offsets-ps") * 1e-12);
    if (offsets.empty())
        throw std::runtime_error("--offsets-ps names no offset");
    return offsets;
}

int run(int argc, char** argv)
{
    Options options(argc, argv, {"wave", "signal", "vth", "ui-ps", "first-s", "bits", "offsets-ps", "seed-from",
                                 "check-from", "check-to", "min-transitions"});
    double ui = options.number("ui-ps") * 1e-12;
    double threshold = options.number("vth", 0.9);
    double first = options.number("first-s");
    long bits = options.integer("bits");
    long seed_from = options.integer("seed-from");
    long check_from = options.integer("check-from");
    long check_to = options.integer("check-to");
    long min_transitions = options.integer("min-transitions");
    auto offsets = offsets_from(options.text("offsets-ps"));
    if (!(ui > 0) || bits < 8)
        throw std::runtime_error("need ui-ps > 0 and at least 8 bits");
    if (seed_from < 0 || check_from < seed_from + 7 || check_to < check_from || check_to >= bits)
        throw std::runtime_error("need seed-from >= 0, check-from >= seed-from + 7 and check-from <= check-to < bits");

    Wave wave = read_wave(options.text("wave"));
    const auto& values = wave.column(options.text("signal"));

    for (std::size_t index = 0; index < offsets.size(); ++index) {
        std::vector<int> read(static_cast<std::size_t>(bits));
        for (long k = 0; k < bits; ++k)
            read[k] = level_at(wave, values, first + static_cast<double>(k) * ui + offsets[index]) > threshold;

        long transitions = 0;
        for (long k = 1; k < bits; ++k)
            transitions += read[k] != read[k - 1];

        // The checker loads seven read bits and runs x^7 + x^6 + 1 on its own
        std::vector<int> expected(read.begin(), read.end());
        long errors = 0;
        for (long k = seed_from + 7; k <= check_to; ++k) {
            expected[k] = expected[k - 7] ^ expected[k - 6];
            if (k >= check_from && expected[k] != read[k])
                ++errors;
        }

        std::string tag = "_" + std::to_string(index);
        print_count("errors" + tag, errors);
        print_count("transitions" + tag, transitions);
        print_count("pass" + tag, errors == 0 && transitions >= min_transitions);
    }
    return 0;
}

}

int main(int argc, char** argv)
{
    try {
        return run(argc, argv);
    } catch (const std::exception& error) {
        std::cerr << "burst_read: " << error.what() << "\n";
        return 1;
    }
}
