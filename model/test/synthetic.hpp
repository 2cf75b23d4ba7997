// ============================================================================
// synthetic.hpp : tables with known answers for tests and benchmark
// ============================================================================
#pragma once

#include "tables.hpp"

#include <functional>
#include <string>

using Response = std::function<double(double)>;

// Pad and difference of one bit sampled from analytic step responses
Pulse pulse_from_steps(const Response& pad_step, const Response& difference_step, double ui_ps, double step_ps,
                       double length_ps);

Pulse quiet_pulse(double step_ps, double length_ps);

// Single pole a on the pad, RC difference of time constant tau
Response single_pole_pad(double swing_mv, double pole_ps, double delay_ps);
Response single_pole_difference(double swing_mv, double pole_ps, double tau_ps, double delay_ps);

// Linear ramp of rise_ps on the pad
Response ramp_pad(double swing_mv, double rise_ps, double delay_ps);
Response ramp_difference(double swing_mv, double rise_ps, double tau_ps, double delay_ps);

// Gaussian bump, for crosstalk with a known excursion
Response bump(double height_mv, double centre_ps, double width_ps);

// Ringing channel close to the interposer trace, with the difference taken
// through an RC filter of tau_ps
void ringing_channel(Tables& tables, double swing_mv, double tau_ps, double step_ps, double ui_ps);

// Receiver, deskew, strobe and sampler tables with unequal, non-linear
// entries; trips are 2.5 mV a code
Tables base_tables(const std::string& corner = "tt");

void write_tables(const std::string& folder, const Tables& tables);
