// ============================================================================
// diff_window.cpp : first peaks and hold excursions of the difference
// ============================================================================
#include "options.hpp"
#include "wave.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <iostream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

std::vector<int> read_bits(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot open " + path);
    std::vector<int> bits;
    std::string word;
    while (in >> word) {
        if (word != "0" && word != "1") throw std::runtime_error("bad bit '" + word + "' in " + path);
        bits.push_back(word == "1");
    }
    if (bits.size() < 4) throw std::runtime_error("fewer than 4 bits in " + path);
    return bits;
}

struct Extreme {
    double high = -INFINITY;
    double low = INFINITY;
};

Extreme extremes(const std::vector<double>& time, const std::vector<double>& diff, double from, double to) {
    if (from < time.front() || to > time.back()) throw std::runtime_error("window outside the waveform");
    Extreme found;
    for (std::size_t i = 0; i < time.size(); ++i) {
        if (time[i] < from || time[i] > to) continue;
        found.high = std::max(found.high, diff[i]);
        found.low = std::min(found.low, diff[i]);
    }
    if (!std::isfinite(found.high)) throw std::runtime_error("empty window");
    return found;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        Options options(argc, argv, {"wave", "pad", "dly", "bits-file", "ui-ps", "swing",
                                     "burst-start-s", "edge-ps", "guard-ui"});
        const Wave wave = read_wave(options.text("wave"));
        const auto& time = wave.time();
        const auto& pad = wave.column(options.text("pad"));
        const auto& dly = wave.column(options.text("dly"));
        const std::vector<int> bits = read_bits(options.text("bits-file"));
        const double ui = options.number("ui-ps") * 1e-12;
        const double swing = options.number("swing");
        const double start = options.number("burst-start-s");
        const double ramp = options.number("edge-ps", 80.0) * 1e-12 / 0.6;
        const double guard = options.number("guard-ui", 0.25) * ui;
        if (ui <= 0 || swing <= 0) throw std::runtime_error("ui and swing must be positive");

        std::vector<double> diff(time.size());
        for (std::size_t i = 0; i < time.size(); ++i) diff[i] = pad[i] - dly[i];

        // Channel delay from the first rising bit
        std::size_t first = 0;
        while (first < bits.size() && bits[first] == 0) ++first;
        if (first == bits.size()) throw std::runtime_error("no rising bit");
        const double sent = start + first * ui + ramp / 2;
        const auto rises = crossings(time, pad, swing / 2, Edge::rising, start);
        if (rises.empty()) throw std::runtime_error("pad never crosses half swing");
        const double delay = rises.front() - sent;

        // Edges at the pad
        std::vector<double> edge_time;
        std::vector<int> edge_up;
        int previous = 0;
        for (std::size_t k = 0; k < bits.size(); ++k) {
            if (bits[k] != previous) {
                edge_time.push_back(start + k * ui + ramp / 2 + delay);
                edge_up.push_back(bits[k]);
            }
            previous = bits[k];
        }
        const double end = start + bits.size() * ui + ramp / 2 + delay;

        double peak_r = INFINITY, peak_f = INFINITY;
        double hold_r = -INFINITY, hold_f = -INFINITY;
        long rising = 0, falling = 0;
        for (std::size_t e = 0; e < edge_time.size(); ++e) {
            const Extreme peak = extremes(time, diff, edge_time[e] - 0.5 * ui, edge_time[e] + ui);
            const double until = (e + 1 < edge_time.size() ? edge_time[e + 1] : end) - guard;
            if (until <= edge_time[e]) continue;
            const Extreme hold = extremes(time, diff, edge_time[e], until);
            if (edge_up[e]) {
                ++rising;
                peak_r = std::min(peak_r, peak.high);
                hold_f = std::max(hold_f, -hold.low);
            } else {
                ++falling;
                peak_f = std::min(peak_f, -peak.low);
                hold_r = std::max(hold_r, hold.high);
            }
        }
        // Before the first edge the line holds low
        if (edge_time.front() - guard > start + delay)
            hold_r = std::max(hold_r, extremes(time, diff, start + delay, edge_time.front() - guard).high);
        if (rising == 0 || falling == 0) throw std::runtime_error("need rising and falling edges");

        print_figure("first_peak_r_mv", peak_r * 1e3);
        print_figure("first_peak_f_mv", peak_f * 1e3);
        print_figure("hold_r_mv", hold_r * 1e3);
        print_figure("hold_f_mv", hold_f * 1e3);
        print_figure("channel_delay_ps", delay * 1e12);
        print_count("edges_r", rising);
        print_count("edges_f", falling);
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "diff_window: " << error.what() << "\n";
        return 1;
    }
}
