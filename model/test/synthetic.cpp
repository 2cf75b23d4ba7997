// ============================================================================
// synthetic.cpp : tables with known answers for tests and benchmark
// ============================================================================
#include "synthetic.hpp"

#include <algorithm>
#include <cmath>
#include <vector>

Pulse pulse_from_steps(const Response& pad_step, const Response& difference_step, double ui_ps, double step_ps,
                       double length_ps)
{
    Pulse pulse;
    pulse.step_ps = step_ps;
    std::size_t count = static_cast<std::size_t>(std::lround(length_ps / step_ps));
    for (std::size_t k = 0; k < count; ++k) {
        double time = static_cast<double>(k) * step_ps;
        pulse.pad_mv.push_back(pad_step(time) - pad_step(time - ui_ps));
        pulse.difference_mv.push_back(difference_step(time) - difference_step(time - ui_ps));
    }
    return pulse;
}

Pulse quiet_pulse(double step_ps, double length_ps)
{
    Response zero = [](double) { return 0.0; };
    return pulse_from_steps(zero, zero, 1, step_ps, length_ps);
}

// ============================================================================
// Analytic responses
// ============================================================================

Response single_pole_pad(double swing_mv, double pole_ps, double delay_ps)
{
    return [=](double time) {
        double t = time - delay_ps;
        return t <= 0 ? 0.0 : swing_mv * (1 - std::exp(-t / pole_ps));
    };
}

Response single_pole_difference(double swing_mv, double pole_ps, double tau_ps, double delay_ps)
{
    return [=](double time) {
        double t = time - delay_ps;
        if (t <= 0)
            return 0.0;
        if (std::fabs(pole_ps - tau_ps) < 1e-9)
            return swing_mv * t / tau_ps * std::exp(-t / tau_ps);
        return swing_mv * tau_ps / (pole_ps - tau_ps) * (std::exp(-t / pole_ps) - std::exp(-t / tau_ps));
    };
}

Response ramp_pad(double swing_mv, double rise_ps, double delay_ps)
{
    return [=](double time) {
        double t = time - delay_ps;
        return t <= 0 ? 0.0 : swing_mv * std::min(1.0, t / rise_ps);
    };
}

Response ramp_difference(double swing_mv, double rise_ps, double tau_ps, double delay_ps)
{
    double slope = swing_mv / rise_ps;
    return [=](double time) {
        double t = time - delay_ps;
        if (t <= 0)
            return 0.0;
        if (t <= rise_ps)
            return slope * tau_ps * (1 - std::exp(-t / tau_ps));
        return slope * tau_ps * (1 - std::exp(-rise_ps / tau_ps)) * std::exp(-(t - rise_ps) / tau_ps);
    };
}

Response bump(double height_mv, double centre_ps, double width_ps)
{
    return [=](double time) {
        double x = (time - centre_ps) / width_ps;
        return height_mv * std::exp(-x * x / 2);
    };
}

// ============================================================================
// Ringing channel
// ============================================================================

namespace {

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

Pulse with_difference(std::vector<double> pad, double step_ps, double tau_ps)
{
    Pulse pulse;
    pulse.step_ps = step_ps;
    auto delayed = rc_filter(pad, step_ps, tau_ps);
    for (std::size_t k = 0; k < pad.size(); ++k)
        pulse.difference_mv.push_back(pad[k] - delayed[k]);
    pulse.pad_mv = std::move(pad);
    return pulse;
}

}

void ringing_channel(Tables& tables, double swing_mv, double tau_ps, double step_ps, double ui_ps)
{
    const double delay = 200, period = 670, damping = 250, length = 5000;
    const double omega = 2 * M_PI / period, alpha = 1 / damping;
    auto step = [=](double time) {
        double t = time - delay;
        if (t <= 0)
            return 0.0;
        return swing_mv * (1 - std::exp(-alpha * t) * (std::cos(omega * t) + alpha / omega * std::sin(omega * t)));
    };
    // The coupling follows the slope of the aggressor, 7% of the swing at
    // its peak.
    double peak_time = std::atan(omega / alpha) / omega;
    double scale = 0.07 * swing_mv / (std::exp(-alpha * peak_time) * std::sin(omega * peak_time));
    auto coupled = [=](double time) {
        double t = time - delay;
        return t <= 0 ? 0.0 : scale * std::exp(-alpha * t) * std::sin(omega * t);
    };

    std::size_t count = static_cast<std::size_t>(std::lround(length / step_ps));
    std::vector<double> victim, neighbour;
    for (std::size_t k = 0; k < count; ++k) {
        double time = static_cast<double>(k) * step_ps;
        victim.push_back(step(time) - step(time - ui_ps));
        neighbour.push_back(coupled(time) - coupled(time - ui_ps));
    }
    tables.victim = with_difference(victim, step_ps, tau_ps);
    tables.neighbour_a = with_difference(neighbour, step_ps, tau_ps);
    tables.neighbour_b = tables.neighbour_a;
}

// ============================================================================
// Block tables
// ============================================================================

Tables base_tables(const std::string& corner)
{
    Tables tables;
    tables.corner = corner;
    const double step = 1, length = 2000;
    tables.victim = pulse_from_steps(ramp_pad(400, 100, 200), ramp_difference(400, 100, 50, 200), 625, step, length);
    tables.neighbour_a = quiet_pulse(step, length);
    tables.neighbour_b = quiet_pulse(step, length);

    for (int code = 0; code < trip_codes; ++code) {
        tables.trip_rise_mv[code] = 2.5 * code;
        tables.trip_fall_mv[code] = 2.5 * code;
    }
    tables.overdrive_mv = {0};
    tables.receiver_rise_ps = {100};
    tables.receiver_fall_ps = {140};

    for (int code = 0; code < deskew_codes; ++code) {
        tables.deskew_rise_ps[code] = 40 + 4.5 * code + 0.1 * code * code;
        tables.deskew_fall_ps[code] = 43 + 4.5 * code + 0.1 * code * code;
    }
    for (int coarse = 0; coarse < coarse_codes; ++coarse)
        for (int fine = 0; fine < fine_codes; ++fine) {
            int index = coarse * fine_codes + fine;
            tables.clk_ps[index] = 100 + 120 * coarse + 9 * fine;
            tables.clkb_ps[index] = tables.clk_ps[index] + 3;
        }
    tables.setup_ps = {16, 20};
    tables.hold_ps = {26, 27};
    return tables;
}

void write_tables(const std::string& folder, const Tables& tables)
{
    const std::string corner = tables.corner;
    const std::vector<std::string> pulse_columns = {"time_ps", "pad_mv", "difference_mv"};
    const std::pair<const char*, const Pulse*> pulses[] = {
        {"pulse_victim", &tables.victim},
        {"pulse_neighbour_a", &tables.neighbour_a},
        {"pulse_neighbour_b", &tables.neighbour_b}};
    for (const auto& [name, pulse] : pulses) {
        std::vector<std::vector<double>> rows;
        for (std::size_t k = 0; k < pulse->pad_mv.size(); ++k)
            rows.push_back({static_cast<double>(k) * pulse->step_ps, pulse->pad_mv[k], pulse->difference_mv[k]});
        write_table(folder + "/" + name + ".txt", name, corner, pulse_columns, rows);
    }

    std::vector<std::vector<double>> rows;
    for (int code = 0; code < trip_codes; ++code)
        rows.push_back({double(code), tables.trip_rise_mv[code], tables.trip_fall_mv[code]});
    write_table(folder + "/trip.txt", "trip", corner, {"code", "rise_mv", "fall_mv"}, rows);

    rows.clear();
    for (std::size_t i = 0; i < tables.overdrive_mv.size(); ++i)
        rows.push_back({tables.overdrive_mv[i], tables.receiver_rise_ps[i], tables.receiver_fall_ps[i]});
    write_table(folder + "/receiver_delay.txt", "receiver_delay", corner, {"overdrive_mv", "rise_ps", "fall_ps"}, rows);

    rows.clear();
    for (int code = 0; code < deskew_codes; ++code)
        rows.push_back({double(code), tables.deskew_rise_ps[code], tables.deskew_fall_ps[code]});
    write_table(folder + "/deskew.txt", "deskew", corner, {"code", "rise_ps", "fall_ps"}, rows);

    rows.clear();
    for (int index = 0; index < strobe_codes; ++index)
        rows.push_back(
            {double(index / fine_codes), double(index % fine_codes), tables.clk_ps[index], tables.clkb_ps[index]});
    write_table(folder + "/strobe.txt", "strobe", corner, {"coarse", "fine", "clk_ps", "clkb_ps"}, rows);

    rows.clear();
    for (int data = 0; data < 2; ++data)
        rows.push_back({double(data), tables.setup_ps[data], tables.hold_ps[data]});
    write_table(folder + "/sampler.txt", "sampler", corner, {"data", "setup_ps", "hold_ps"}, rows);
}
