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

// "rising,falling" in mV
std::pair<double, double> trip_pair(const std::string& text) {
    const auto comma = text.find(',');
    if (comma == std::string::npos) throw std::runtime_error("need two trips in mV, rising,falling: " + text);
    const double rising = parse_number(text.substr(0, comma), "rising trip");
    const double falling = parse_number(text.substr(comma + 1), "falling trip");
    if (rising <= 0 || falling <= 0) throw std::runtime_error("trips must be positive: " + text);
    return {rising * 1e-3, falling * 1e-3};
}

// Least-squares line y = offset + slope * x, here the receiver delay in ps
// against the natural log of the overdrive in mV, as a regenerating
// comparator's delay goes
struct Fit {
    double n = 0, sx = 0, sy = 0, sxx = 0, sxy = 0;
    void add(double x, double y) {
        n += 1;
        sx += x;
        sy += y;
        sxx += x * x;
        sxy += x * y;
    }
    double slope() const {
        const double spread = n * sxx - sx * sx;
        return spread > 0 ? (n * sxy - sx * sy) / spread : 0;
    }
    double offset() const { return n > 0 ? (sy - slope() * sx) / n : 0; }
};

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
                                     "burst-start-s", "edge-ps", "guard-ui", "trips-mv", "retrim-mv", "out", "out-vth"});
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
        if (options.has("trips-mv") != options.has("retrim-mv"))
            throw std::runtime_error("--trips-mv and --retrim-mv go together");
        const bool retrim = options.has("trips-mv");
        const auto trips = retrim ? trip_pair(options.text("trips-mv")) : std::pair<double, double>{};
        const auto moved = retrim ? trip_pair(options.text("retrim-mv")) : std::pair<double, double>{};
        const bool timed = options.has("out");
        if (timed && !retrim) throw std::runtime_error("--out needs --trips-mv, the trips of the run");
        const std::vector<double>* out = timed ? &wave.column(options.text("out")) : nullptr;
        const double out_vth = options.number("out-vth", 0.9);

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
        double shift_r = 0, shift_f = 0;
        double delay_r = 0, delay_f = 0, over_r = 0, over_f = 0;
        Fit fit_r, fit_f;
        for (std::size_t e = 0; e < edge_time.size(); ++e) {
            const Extreme peak = extremes(time, diff, edge_time[e] - 0.5 * ui, edge_time[e] + ui);
            if (retrim) {
                const double sign = edge_up[e] ? 1 : -1;
                const Edge way = edge_up[e] ? Edge::rising : Edge::falling;
                const double from = edge_time[e] - 0.5 * ui, to = edge_time[e] + ui;
                const auto before = crossings(time, diff, sign * (edge_up[e] ? trips.first : trips.second), way, from, to);
                const auto after = crossings(time, diff, sign * (edge_up[e] ? moved.first : moved.second), way, from, to);
                if (before.empty() || after.empty())
                    throw std::runtime_error("a trip is not reached at the edge at " + std::to_string(edge_time[e] * 1e12) + " ps");
                (edge_up[e] ? shift_r : shift_f) += after.front() - before.front();
                if (timed) {
                    const auto flips = crossings(time, *out, out_vth, way, before.front(), before.front() + ui);
                    if (flips.empty())
                        throw std::runtime_error("the output misses the edge at " + std::to_string(edge_time[e] * 1e12) + " ps");
                    const double delay = flips.front() - before.front();
                    const double over = edge_up[e] ? peak.high - trips.first : -peak.low - trips.second;
                    (edge_up[e] ? delay_r : delay_f) += delay;
                    (edge_up[e] ? over_r : over_f) += over;
                    (edge_up[e] ? fit_r : fit_f).add(std::log(over * 1e3), delay * 1e12);
                }
            }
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
        if (retrim) {
            print_figure("retrim_shift_r_ps", shift_r / rising * 1e12);
            print_figure("retrim_shift_f_ps", shift_f / falling * 1e12);
            print_figure("retrim_shift_ps", (shift_r + shift_f) / (rising + falling) * 1e12);
        }
        if (timed) {
            print_figure("rx_delay_r_ps", delay_r / rising * 1e12);
            print_figure("rx_delay_f_ps", delay_f / falling * 1e12);
            print_figure("rx_overdrive_r_mv", over_r / rising * 1e3);
            print_figure("rx_overdrive_f_mv", over_f / falling * 1e3);
            print_figure("rx_delay_fit_r_ps", fit_r.offset());
            print_figure("rx_delay_fit_r_ps_per_ln", fit_r.slope());
            print_figure("rx_delay_fit_f_ps", fit_f.offset());
            print_figure("rx_delay_fit_f_ps_per_ln", fit_f.slope());
        }
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "diff_window: " << error.what() << "\n";
        return 1;
    }
}
