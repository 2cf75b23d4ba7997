// ============================================================================
// margin.cpp : eye opening and timing margin at a target BER
// ============================================================================
#include "margin.hpp"

#include <algorithm>
#include <cmath>

double tail(double distance, double sigma)
{
    if (!(sigma > 0))
        return distance > 0 ? 0.0 : 1.0;
    return 0.5 * std::erfc(distance / (sigma * std::sqrt(2.0)));
}

EyeOpening eye_opening(const std::vector<Edge>& edges, double ui_ps, double reference_ps)
{
    EyeOpening eye;
    if (edges.size() < 2)
        return eye;

    std::vector<double> phases;
    for (const Edge& edge : edges) {
        double phase = std::fmod(edge.time_ps - reference_ps, ui_ps);
        phases.push_back(phase < 0 ? phase + ui_ps : phase);
    }
    std::sort(phases.begin(), phases.end());

    double opening = 0;
    eye.width_ps = -1;
    for (std::size_t i = 0; i < phases.size(); ++i) {
        double next = i + 1 < phases.size() ? phases[i + 1] : phases.front() + ui_ps;
        if (next - phases[i] > eye.width_ps) {
            eye.width_ps = next - phases[i];
            opening = phases[i];
        }
    }
    eye.centre_ps = std::fmod(opening + eye.width_ps / 2, ui_ps);
    return eye;
}

double error_rate(const std::vector<double>& samples, const std::vector<Edge>& edges, const SamplerWindow& window,
                  const Noise& noise, double floor_ber, double shift_ps)
{
    if (samples.empty())
        return 1;
    const int reach = 3;
    double errors = 0;
    for (double sample : samples) {
        double when = sample + shift_ps;
        auto after = std::upper_bound(edges.begin(), edges.end(), when,
                                      [](double time, const Edge& edge) { return time < edge.time_ps; });
        std::size_t next = static_cast<std::size_t>(after - edges.begin());
        double probability = 0;

        // edges before and after the sample
        for (std::size_t k = next; k-- > 0 && next - k <= reach;) {
            const Edge& edge = edges[k];
            double sigma = std::hypot(noise.jitter_ps, noise.noise_mv / std::max(edge.slope_mv_per_ps, 1e-6));
            probability += tail(when - window.setup_ps[edge.level] - edge.time_ps, sigma);
        }
        for (std::size_t k = next; k < edges.size() && k - next < reach; ++k) {
            const Edge& edge = edges[k];
            double sigma = std::hypot(noise.jitter_ps, noise.noise_mv / std::max(edge.slope_mv_per_ps, 1e-6));
            probability += tail(edge.time_ps - when - window.hold_ps[1 - edge.level], sigma);
        }
        errors += std::min(probability, 1.0);
    }
    return std::min(1.0, errors / static_cast<double>(samples.size()) + floor_ber);
}

Contour timing_contour(const std::vector<double>& samples, const std::vector<Edge>& edges, const SamplerWindow& window,
                       const Noise& noise, double floor_ber, double ui_ps)
{
    Contour contour;
    auto rate = [&](double shift) { return error_rate(samples, edges, window, noise, floor_ber, shift); };
    contour.ber_at_strobe = rate(0);
    if (contour.ber_at_strobe > noise.ber)
        return contour;

    // step out by 1 ps, then bisect
    double* reach[2] = {&contour.early_ps, &contour.late_ps};
    for (int side = 0; side < 2; ++side) {
        double direction = side == 0 ? -1.0 : 1.0;
        double good = 0, bad = -1;
        for (double shift = 1; shift <= ui_ps; shift += 1)
            if (rate(direction * shift) > noise.ber) {
                bad = shift;
                break;
            }
            else
                good = shift;
        if (bad < 0) {
            *reach[side] = good;
            continue;
        }
        for (int i = 0; i < 20; ++i) {
            double middle = (good + bad) / 2;
            (rate(direction * middle) > noise.ber ? bad : good) = middle;
        }
        *reach[side] = good;
    }
    return contour;
}
