// ============================================================================
// link_tables.cpp : corner tables for the logic bench, loaded or synthetic
// ============================================================================
#include "link_tables.hpp"

#include "byte.hpp"
#include "prbs.hpp"
#include "synthetic.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <fstream>
#include <functional>
#include <stdexcept>

namespace {

// ----------------------------------------------------------------------------
// Block figures of the first lane, full rate
// ----------------------------------------------------------------------------

struct CornerFigures {
    const char* corner;
    double rc_ps;
    double first_peak_mv;
    std::array<double, 8> trip_rise_mv;
    std::array<double, 8> trip_fall_mv;
    double receiver_base_ps;
    double receiver_charge;
    double receiver_fall_ratio;
    double deskew_base_ps;
    double deskew_step_ps;
    double deskew_skew_ps;
    double strobe_base_ps;
    double coarse_step_ps;
    double fine_step_ps;
    double duty_ps;
    double setup_one_ps;
    double hold_one_ps;
};

constexpr std::array<int, 8> trip_points = {0, 1, 8, 16, 21, 32, 48, 63};

// Coarse steps are those of a 16-tap line spanning 1.5 ns at ff, scaled to
// tt and ss by the ratios that the drawn line measured.
const CornerFigures corners[] = {
    {"tt", 217, 166,
     {1.1, 4.5, 28.5, 58.2, 77.1, 118.5, 177.6, 231.1},
     {-1.1, 2.3, 29.3, 59.9, 78.9, 120.1, 178.7, 232.3},
     161, 15420, 0.913, 279.4, 6.70, 2.4, 1141.8, 118, 10.3, 8.8, 20.5, 26.6},
    {"ss", 289, 171,
     {3.3, 7.4, 36.6, 72.6, 95.2, 144.6, 214.7, 275.7},
     {-3.3, 1.1, 32.6, 68.1, 90.1, 137.4, 203.4, 259.4},
     201, 19960, 0.951, 369.7, 8.28, 3.2, 1483.5, 155, 13.5, 5.0, 24.3, 37.9},
    {"ff", 163, 154,
     {-0.8, 2.1, 23.3, 48.4, 64.4, 100.3, 152.6, 200.1},
     {0.8, 3.6, 27.6, 54.9, 71.7, 108.6, 160.9, 208.8},
     125.5, 11930, 0.973, 220.4, 5.67, 4.2, 898.8, 92, 8.0, 9.8, 16.4, 19.2},
};

const CornerFigures& figures_of(const std::string& corner)
{
    for (const CornerFigures& figures : corners)
        if (corner == figures.corner)
            return figures;
    throw std::runtime_error("no synthetic tables for corner " + corner);
}

double interpolate(const std::array<double, 8>& values, int code)
{
    std::size_t k = 1;
    while (k + 1 < trip_points.size() && trip_points[k] < code)
        ++k;
    double fraction = double(code - trip_points[k - 1]) / (trip_points[k] - trip_points[k - 1]);
    return values[k - 1] + fraction * (values[k] - values[k - 1]);
}

void scale_pulse(Pulse& pulse, double factor)
{
    for (double& value : pulse.pad_mv)
        value *= factor;
    for (double& value : pulse.difference_mv)
        value *= factor;
}

// Smallest first peak of lane 3 on PRBS7 with both neighbours switching
double smallest_first_peak(const Tables& tables)
{
    ByteSetup setup;
    Byte byte(tables, setup);
    std::array<Bits, byte_lanes> bursts;
    for (int lane = 0; lane < byte_lanes; ++lane)
        for (int bit : prbs7_bits(0x11u + 13u * lane, 128))
            bursts[lane].push_back(static_cast<std::uint8_t>(bit));
    for (int lane = 0; lane < byte_lanes; ++lane)
        byte.set_codes(lane, {20, 20, 0});
    LaneFigures figures = byte.analyse(bursts)[3];
    return std::min(figures.first_peak_rise_mv, figures.first_peak_fall_mv);
}

// ----------------------------------------------------------------------------
// Lossy ringing trace
// ----------------------------------------------------------------------------

// Exact for a waveform that is linear between samples
std::vector<double> rc_filter(const std::vector<double>& input, double step_ps, double tau_ps)
{
    std::vector<double> output(input.size(), 0.0);
    double decay = std::exp(-step_ps / tau_ps);
    for (std::size_t k = 1; k < input.size(); ++k) {
        double slope = (input[k] - input[k - 1]) / step_ps;
        output[k] = input[k] - slope * tau_ps + (output[k - 1] - input[k - 1] + slope * tau_ps) * decay;
    }
    return output;
}

Pulse pulse_of(const std::function<double(double)>& step, double ui_ps, double rc_ps)
{
    const double step_ps = 1, length_ps = 6000;
    Pulse pulse;
    pulse.step_ps = step_ps;
    for (double time = 0; time < length_ps; time += step_ps)
        pulse.pad_mv.push_back(step(time) - step(time - ui_ps));
    std::vector<double> delayed = rc_filter(pulse.pad_mv, step_ps, rc_ps);
    for (std::size_t k = 0; k < delayed.size(); ++k)
        pulse.difference_mv.push_back(pulse.pad_mv[k] - delayed[k]);
    return pulse;
}

// The ringing channel of the model tests behind a driver edge of 250 ps,
// with a slow part of 0.4 of the swing and 12% crosstalk. The edge spread
// and the hold excursion come close to those that the lane measured on the
// trace (an eye of 0.76 UI and 55 mV at tt).
void lossy_channel(Tables& tables, double ui_ps, double rc_ps)
{
    const double delay = 200, period = 670, damping = 300, slow = 0.4, slow_ps = 500, coupling = 0.12;
    const double edge_ps = 250;
    const int edge_points = 20;
    const double omega = 2 * M_PI / period, alpha = 1 / damping;
    double peak_time = std::atan(omega / alpha) / omega;
    double scale = coupling / (std::exp(-alpha * peak_time) * std::sin(omega * peak_time));

    auto ringing = [=](double t) {
        if (t <= 0)
            return 0.0;
        double fast = 1 - std::exp(-alpha * t) * (std::cos(omega * t) + alpha / omega * std::sin(omega * t));
        return (1 - slow) * fast + slow * (1 - std::exp(-t / slow_ps));
    };
    auto coupled = [=](double t) { return t <= 0 ? 0.0 : scale * std::exp(-alpha * t) * std::sin(omega * t); };

    // Both responses seen through a linear driver edge
    auto through_edge = [=](const std::function<double(double)>& response) {
        return [=](double time) {
            double sum = 0;
            for (int k = 0; k < edge_points; ++k)
                sum += response(time - delay - edge_ps * (k + 0.5) / edge_points);
            return 400 * sum / edge_points;
        };
    };
    tables.victim = pulse_of(through_edge(ringing), ui_ps, rc_ps);
    tables.neighbour_a = pulse_of(through_edge(coupled), ui_ps, rc_ps);
    tables.neighbour_b = tables.neighbour_a;
}

bool has_tables(const std::string& folder)
{
    return std::ifstream(folder + "/trip.txt").good();
}

}

// ============================================================================
// Synthetic corner
// ============================================================================

Tables synthetic_tables(const std::string& corner, bool half)
{
    const CornerFigures& figures = figures_of(corner);
    const double rate = half ? 2 : 1;
    Tables tables = base_tables(corner);

    // Channel, scaled so that its smallest first peak at full rate is the
    // one that the lane measured on the trace
    Tables full = tables;
    lossy_channel(full, 625, figures.rc_ps);
    double scale = figures.first_peak_mv / smallest_first_peak(full);
    lossy_channel(tables, 625 * rate, figures.rc_ps * rate);
    scale_pulse(tables.victim, scale);
    scale_pulse(tables.neighbour_a, scale);
    scale_pulse(tables.neighbour_b, scale);

    // Trip DACs
    for (int code = 0; code < trip_codes; ++code) {
        tables.trip_rise_mv[code] = interpolate(figures.trip_rise_mv, code);
        tables.trip_fall_mv[code] = interpolate(figures.trip_fall_mv, code);
    }

    // Receiver delay falls as the inverse of the overdrive, through the
    // block's delay on the stand-in line and its slowest edge on the trace.
    tables.overdrive_mv = {5, 10, 20, 40, 80, 160, 320};
    tables.receiver_rise_ps.clear();
    tables.receiver_fall_ps.clear();
    for (double overdrive : tables.overdrive_mv) {
        double delay = figures.receiver_base_ps + figures.receiver_charge / overdrive;
        tables.receiver_rise_ps.push_back(delay);
        tables.receiver_fall_ps.push_back(delay * figures.receiver_fall_ratio);
    }

    for (int code = 0; code < deskew_codes; ++code) {
        tables.deskew_rise_ps[code] = figures.deskew_base_ps + figures.deskew_step_ps * code;
        tables.deskew_fall_ps[code] = tables.deskew_rise_ps[code] + figures.deskew_skew_ps;
    }

    // Half speed doubles the coarse and the fine steps, not the base delay.
    for (int coarse = 0; coarse < coarse_codes; ++coarse)
        for (int fine = 0; fine < fine_codes; ++fine) {
            int index = coarse * fine_codes + fine;
            tables.clk_ps[index] =
                figures.strobe_base_ps + rate * (figures.coarse_step_ps * coarse + figures.fine_step_ps * fine);
            tables.clkb_ps[index] = tables.clk_ps[index] + figures.duty_ps;
        }

    // A captured zero has about two thirds of the window of a captured one.
    tables.setup_ps = {0.67 * figures.setup_one_ps, figures.setup_one_ps};
    tables.hold_ps = {0.70 * figures.hold_one_ps, figures.hold_one_ps};

    check_tables(tables);
    return tables;
}

// ============================================================================
// Loaded or synthetic
// ============================================================================

TableSet bench_tables(const std::string& folder, const std::string& corner, bool half)
{
    TableSet set;
    std::string path = folder + "/" + corner + (half ? "_half" : "");
    if (!folder.empty() && has_tables(path)) {
        set.tables = load_tables(path, corner);
        set.source = path;
        return set;
    }
    set.tables = synthetic_tables(corner, half);
    set.synthetic = true;
    set.source = "synthetic";
    return set;
}

namespace {

// Mean fine step of the strobe line at coarse code 0
double fine_step_ps(const Tables& tables)
{
    return (tables.strobe_ps(0, fine_codes - 1, false) - tables.strobe_ps(0, 0, false)) / (fine_codes - 1);
}

}

std::array<int, 4> coarse_weights(const Tables& tables)
{
    std::array<int, 4> weights = {12, 21, 42, 81};
    double origin = tables.strobe_ps(0, 0, false);
    double fine = fine_step_ps(tables);
    if (!(fine > 0))
        return weights;
    for (int bit = 0; bit < 4; ++bit) {
        double step = (tables.strobe_ps(1 << bit, 0, false) - origin) / fine;
        weights[bit] = std::clamp(static_cast<int>(std::lround(step)), 1, bit == 0 ? fine_codes : 255);
    }
    return weights;
}

int deskew_per_fine(const Tables& tables)
{
    double fine = fine_step_ps(tables);
    double deskew = (tables.deskew_rise_ps[deskew_codes - 1] + tables.deskew_fall_ps[deskew_codes - 1]
                     - tables.deskew_rise_ps[0] - tables.deskew_fall_ps[0])
                    / (2.0 * (deskew_codes - 1));
    if (!(fine > 0) || !(deskew > 0))
        return 28;
    return std::clamp(static_cast<int>(std::lround(16 * fine / deskew)), 1, 63);
}
