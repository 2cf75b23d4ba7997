// ============================================================================
// margin.hpp : eye opening and timing margin at a target BER
// ============================================================================
#pragma once

#include "receiver.hpp"

#include <array>
#include <vector>

struct Noise {
    double jitter_ps = 10;
    double noise_mv  = 5;
    double ber       = 1e-12;
};

// Probability that a Gaussian of rms sigma exceeds distance
double tail(double distance, double sigma);

struct EyeOpening {
    double width_ps  = 0;
    double centre_ps = 0;
};

// Widest circular gap between edge phases folded into one unit interval,
// phase 0 at reference_ps
EyeOpening eye_opening(const std::vector<Edge>& edges, double ui_ps, double reference_ps);

struct Contour {
    double ber_at_strobe = 1;
    double early_ps      = 0;
    double late_ps       = 0;
};

struct SamplerWindow {
    std::array<double, 2> setup_ps{};
    std::array<double, 2> hold_ps{};
};

// Error rate of the samples when every strobe edge is moved by shift_ps
double error_rate(const std::vector<double>& samples, const std::vector<Edge>& edges, const SamplerWindow& window,
                  const Noise& noise, double floor_ber, double shift_ps);

// How far the strobe can move earlier and later before the error rate
// passes noise.ber, searched up to one unit interval each way
Contour timing_contour(const std::vector<double>& samples, const std::vector<Edge>& edges, const SamplerWindow& window,
                       const Noise& noise, double floor_ber, double ui_ps);
