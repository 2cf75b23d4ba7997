// ============================================================================
// sample_distance.cpp : sampling edges to the nearest data crossings
// ============================================================================
#include "options.hpp"
#include "wave.hpp"

#include <algorithm>
#include <cmath>
#include <iostream>
#include <sstream>
#include <stdexcept>

namespace {

int run(int argc, char** argv)
{
    Options options(argc, argv, {"wave", "signal", "vth", "clock", "from-s", "to-s"});
    double threshold = options.number("vth", 0.9);
    double from = options.number("from-s");
    double to = options.number("to-s");
    if (!(to > from))
        throw std::runtime_error("need to-s > from-s");

    // Data crossings over the whole run, so that the first and last edges of
    // the window still find their neighbours outside it
    Wave wave = read_wave(options.text("wave"));
    auto data = crossings(wave.time(), wave.column(options.text("signal")), threshold, Edge::both);
    if (data.size() < 2)
        throw std::runtime_error("the data crosses the threshold " + std::to_string(data.size()) + " times");

    std::stringstream names(options.text("clock"));
    std::string name;
    double least_last = INFINITY, least_next = INFINITY;
    int index = 0;
    while (std::getline(names, name, ',')) {
        auto edges = crossings(wave.time(), wave.column(name), threshold, Edge::rising, from, to);
        if (edges.size() < 4)
            throw std::runtime_error("only " + std::to_string(edges.size()) + " rising edges of " + name);
        double last = INFINITY, next = INFINITY;
        for (double edge : edges) {
            auto after = std::upper_bound(data.begin(), data.end(), edge);
            if (after != data.begin())
                last = std::min(last, edge - *(after - 1));
            if (after != data.end())
                next = std::min(next, *after - edge);
        }
        if (!std::isfinite(last) || !std::isfinite(next))
            throw std::runtime_error("no data crossing on one side of every edge of " + name);
        print_figure("to_last_crossing_" + std::to_string(index) + "_ps", last * 1e12);
        print_figure("to_next_crossing_" + std::to_string(index) + "_ps", next * 1e12);
        print_count("edges_" + std::to_string(index), static_cast<long>(edges.size()));
        least_last = std::min(least_last, last);
        least_next = std::min(least_next, next);
        ++index;
    }
    if (index == 0)
        throw std::runtime_error("--clock names no signal");
    print_figure("to_last_crossing_ps", least_last * 1e12);
    print_figure("to_next_crossing_ps", least_next * 1e12);
    return 0;
}

}

int main(int argc, char** argv)
{
    try {
        return run(argc, argv);
    } catch (const std::exception& error) {
        std::cerr << "sample_distance: " << error.what() << "\n";
        return 1;
    }
}
