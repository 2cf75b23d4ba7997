// ============================================================================
// channel.hpp : pad and difference waveforms by pulse superposition
// ============================================================================
#pragma once

#include "tables.hpp"

#include <array>
#include <cstdint>
#include <vector>

using Bits = std::vector<std::uint8_t>;

// Bits of one frame, one a unit interval, bit 0 sent from time 0
struct Frame {
    Bits victim;
    Bits neighbour_a;
    Bits neighbour_b;
};

enum class Node { pad, difference };

class Channel {
public:
    Channel(const Tables& tables, double ui_ps, double swing_scale = 1.0, double target_step_ps = 4.0);

    double ui_ps() const { return ui_ps_; }
    int samples() const { return samples_; }
    double step_ps() const { return ui_ps_ / samples_; }
    int span() const { return span_; }
    double arrival_ps() const { return arrival_ps_; }
    double swing_mv() const { return swing_mv_; }

    // slots first to first + count - 1, samples() values each
    void waveform(Node node, const Frame& frame, int first, int count, float* out) const;

private:
    static constexpr int chunk_bits = 4;
    static constexpr int patterns = 1 << chunk_bits;

    double ui_ps_;
    int samples_;
    int span_;
    int chunks_;
    double arrival_ps_ = 0;
    double swing_mv_ = 0;

    // [node][signal]: chunk, pattern, phase
    std::array<std::array<std::vector<float>, 3>, 2> lookup_;
};
