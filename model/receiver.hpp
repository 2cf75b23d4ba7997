// ============================================================================
// receiver.hpp : hysteretic comparator on the difference signal
// ============================================================================
#pragma once

#include <cstddef>
#include <vector>

struct Crossing {
    double time_ps         = 0;
    int    level           = 0;
    double peak_mv         = 0;
    double slope_mv_per_ps = 0;
};

// An edge of the data at the sampler input
struct Edge {
    double time_ps         = 0;
    int    level           = 0;
    double slope_mv_per_ps = 0;
};

// Hysteretic comparator. state carries the output level between calls.
void compare(const float* difference, std::size_t count, double start_ps, double step_ps, double trip_rise_mv,
             double trip_fall_mv, int& state, std::vector<Crossing>& crossings);

// Appends an edge in time order. An edge that lands at or before the last
// one swallows it, as a pulse shorter than the delay skew dies in the chain.
void push_edge(std::vector<Edge>& edges, const Edge& edge);

// Top of the parabola through three samples
double refine_peak(double before, double peak, double after);
