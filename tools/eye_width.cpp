// ============================================================================
// eye_width.cpp : eye width from folded threshold crossings
// ============================================================================
#include "options.hpp"
#include "wave.hpp"

#include <algorithm>
#include <cmath>
#include <iostream>
#include <sstream>
#include <stdexcept>

namespace {

// Circular distance from the eye centre, in (-ui/2, ui/2], positive when late
double offset_from(double phase, double centre, double ui)
{
    double offset = std::fmod(phase - centre, ui);
    if (offset <= -ui / 2)
        offset += ui;
    if (offset > ui / 2)
        offset -= ui;
    return offset;
}

int run(int argc, char** argv)
{
    Options options(argc, argv, {"wave", "signal", "ui-ps", "vth", "from-s", "to-s", "clock"});
    double ui = options.number("ui-ps", 625) * 1e-12;
    double threshold = options.number("vth", 0.9);
    double from = options.number("from-s");
    double to = options.number("to-s");
    if (!(ui > 0) || !(to > from))
        throw std::runtime_error("need ui-ps > 0 and to-s > from-s");

    Wave wave = read_wave(options.text("wave"));
    auto times = crossings(wave.time(), wave.column(options.text("signal")), threshold, Edge::both, from, to);
    if (times.size() < 8)
        throw std::runtime_error("only " + std::to_string(times.size()) + " crossings in the window, 8 needed");

    // fold into one unit interval
    std::vector<double> phases;
    for (double when : times) {
        double phase = std::fmod(when - from, ui);
        phases.push_back(phase < 0 ? phase + ui : phase);
    }
    std::sort(phases.begin(), phases.end());

    // largest circular gap
    double widest = -1, opening = 0;
    for (std::size_t i = 0; i < phases.size(); ++i) {
        double next = i + 1 < phases.size() ? phases[i + 1] : phases.front() + ui;
        if (next - phases[i] > widest) {
            widest = next - phases[i];
            opening = phases[i];
        }
    }
    double centre = std::fmod(opening + widest / 2, ui);

    print_figure("eye_width_ui", widest / ui);
    print_figure("eye_width_ps", widest * 1e12);
    print_count("crossings", static_cast<long>(times.size()));
    print_figure("eye_centre_ps", centre * 1e12);

    // sampling clocks against the eye
    if (options.has("clock")) {
        std::stringstream names(options.text("clock"));
        std::string name;
        double worst = 0, least_left = INFINITY, least_right = INFINITY;
        int index = 0;
        while (std::getline(names, name, ',')) {
            auto edges = crossings(wave.time(), wave.column(name), threshold, Edge::rising, from, to);
            if (edges.size() < 4)
                throw std::runtime_error("only " + std::to_string(edges.size()) + " rising edges of " + name);
            double sum = 0;
            for (double when : edges) {
                double offset = offset_from(std::fmod(when - from, ui), centre, ui);
                sum += offset;
                least_left = std::min(least_left, widest / 2 + offset);
                least_right = std::min(least_right, widest / 2 - offset);
            }
            double mean = sum / static_cast<double>(edges.size());
            print_figure("sample_offset_" + std::to_string(index) + "_ps", mean * 1e12);
            if (std::fabs(mean) > std::fabs(worst))
                worst = mean;
            ++index;
        }
        if (index == 0)
            throw std::runtime_error("--clock names no signal");
        print_figure("sample_offset_ps", worst * 1e12);
        print_figure("sample_left_ps", least_left * 1e12);
        print_figure("sample_right_ps", least_right * 1e12);
    }
    return 0;
}

}

int main(int argc, char** argv)
{
    try {
        return run(argc, argv);
    } catch (const std::exception& error) {
        std::cerr << "eye_width: " << error.what() << "\n";
        return 1;
    }
}
