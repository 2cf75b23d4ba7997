// ============================================================================
// receiver.cpp : hysteretic comparator on the difference signal
// ============================================================================
#include "receiver.hpp"

#include <cstring>

namespace {

using Quad = float __attribute__((vector_size(16)));
using QuadIndex = int __attribute__((vector_size(16)));

// Largest and smallest of 8 values, in SSE2 vector steps
float most_of(const float* values, float sign)
{
    Quad low, high;
    std::memcpy(&low, values, sizeof low);
    std::memcpy(&high, values + 4, sizeof high);
    low *= sign;
    high *= sign;
    Quad top = low > high ? low : high;
    Quad turned = __builtin_shuffle(top, QuadIndex{2, 3, 0, 1});
    top = top > turned ? top : turned;
    turned = __builtin_shuffle(top, QuadIndex{1, 0, 3, 2});
    top = top > turned ? top : turned;
    return top[0] * sign;
}

}

void compare(const float* difference, std::size_t count, double start_ps, double step_ps, double trip_rise_mv,
             double trip_fall_mv, int& state, std::vector<Crossing>& crossings)
{
    const float rise = static_cast<float>(trip_rise_mv);
    const float fall = static_cast<float>(-trip_fall_mv);

    std::size_t i = 0;
    while (i < count) {
        // find the next crossing, skipping quiet blocks of 8 first
        if (state == 0)
            while (i + 8 <= count && !(most_of(difference + i, 1) > rise))
                i += 8;
        else
            while (i + 8 <= count && !(most_of(difference + i, -1) < fall))
                i += 8;
        if (state == 0)
            while (i < count && !(difference[i] > rise))
                ++i;
        else
            while (i < count && !(difference[i] < fall))
                ++i;
        if (i == count)
            break;

        Crossing crossing;
        crossing.level = 1 - state;
        double trip = state == 0 ? rise : fall;
        if (i > 0) {
            double before = difference[i - 1], after = difference[i];
            double share = (trip - before) / (after - before);
            crossing.time_ps = start_ps + (static_cast<double>(i - 1) + share) * step_ps;

            // Each secant is the slope half a step past its first sample, so
            // two of them give the slope at the crossing itself.
            double slope = (after - before) / step_ps;
            if (i + 1 < count)
                slope += (share - 0.5) * ((difference[i + 1] - after) / step_ps - slope);
            crossing.slope_mv_per_ps = slope;
        } else {
            crossing.time_ps = start_ps;
        }
        if (crossing.level == 0)
            crossing.slope_mv_per_ps = -crossing.slope_mv_per_ps;

        // first peak after the crossing
        if (crossing.level == 1)
            while (i + 1 < count && difference[i + 1] >= difference[i])
                ++i;
        else
            while (i + 1 < count && difference[i + 1] <= difference[i])
                ++i;
        crossing.peak_mv = i + 1 < count ? refine_peak(difference[i - (i > 0)], difference[i], difference[i + 1])
                                         : difference[i];

        crossings.push_back(crossing);
        state = crossing.level;
        ++i;
    }
}

void push_edge(std::vector<Edge>& edges, const Edge& edge)
{
    if (!edges.empty() && edge.time_ps <= edges.back().time_ps)
        edges.pop_back();
    else
        edges.push_back(edge);
}

double refine_peak(double before, double peak, double after)
{
    double curvature = before - 2 * peak + after;
    if (curvature == 0 || (peak - before) * (peak - after) <= 0)
        return peak;
    return peak - (after - before) * (after - before) / (8 * curvature);
}
