// ============================================================================
// lane.hpp : one DQ lane from pad to dq_deser words
// ============================================================================
#pragma once

#include "channel.hpp"
#include "margin.hpp"
#include "receiver.hpp"
#include "tables.hpp"

#include <cstdint>
#include <vector>

// Toggling preamble and postamble, in unit intervals
constexpr int preamble_bits  = 8;
constexpr int postamble_bits = 8;

struct LaneCodes {
    int trip_rise = 0;
    int trip_fall = 0;
    int deskew    = 0;
};

struct StrobeCodes {
    int coarse = 0;
    int fine   = 0;
};

// offset_ps moves the strobe at its pad from edge alignment with the data
struct Strobe {
    StrobeCodes codes;
    double      offset_ps = 0;
};

struct LaneRead {
    std::vector<std::uint8_t> words;
    std::vector<std::uint8_t> undefined;
    int                       undefined_bits = 0;
};

struct LaneFigures {
    double eye_width_ui           = 0;
    double eye_centre_offset_ps   = 0;
    int    missed_transitions     = 0;
    double first_peak_rise_mv     = 0;
    double first_peak_fall_mv     = 0;
    double hold_excursion_rise_mv = 0;
    double hold_excursion_fall_mv = 0;
    double false_flips            = 0;
    double false_flip_ber         = 0;
    double ber_at_strobe          = 1;
    double margin_ui              = 0;
    double margin_early_ps        = 0;
    double margin_late_ps         = 0;
};

class Lane {
public:
    Lane(const Tables& tables, const Channel& channel, double skew_ps = 0);

    void set_codes(const LaneCodes& codes);
    const LaneCodes& codes() const { return codes_; }
    double skew_ps() const { return skew_ps_; }

    // words as dq_deser delivers them, preamble word first
    LaneRead read(const Bits& burst, const Bits& neighbour_a, const Bits& neighbour_b, const Strobe& strobe);

    LaneFigures analyse(const Bits& burst, const Bits& neighbour_a, const Bits& neighbour_b, const Strobe& strobe,
                        const Noise& noise = Noise());

    // pieces of the read
    Frame frame(const Bits& burst, const Bits& neighbour_a, const Bits& neighbour_b) const;
    double sample_time(int sample, const Strobe& strobe) const;
    std::vector<Crossing> crossings(const Frame& frame, int slots);
    std::vector<Edge> sampler_input(const std::vector<Crossing>& crossings) const;

private:
    // difference beyond the trip of a flip to level, and the flip's way to the sampler input
    double overdrive_mv(int level, double peak_mv) const;
    double path_delay_ps(int level, double overdrive) const;

    const Tables& tables_;
    const Channel& channel_;
    double skew_ps_;
    LaneCodes codes_;
    std::vector<float> scratch_;
};

// Errors of sample j against frame bit j + slip over the burst
int burst_errors(const LaneRead& read, const Bits& burst, int slip);
