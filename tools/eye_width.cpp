// ============================================================================
// eye_width.cpp : eye width from folded threshold crossings
// ============================================================================
#include "options.hpp"
#include "wave.hpp"

#include <algorithm>
#include <cmath>
#include <iostream>
#include <stdexcept>

namespace {

int run(int argc, char** argv)
{
    Options options(argc, argv, {"wave", "signal", "ui-ps", "vth", "from-s", "to-s"});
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
