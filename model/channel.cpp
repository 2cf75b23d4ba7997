// ============================================================================
// channel.cpp : pad and difference waveforms by pulse superposition
// ============================================================================
#include "channel.hpp"

#include <algorithm>
#include <cmath>
#include <cstring>
#include <string>

namespace {

std::vector<double> resample(const std::vector<double>& values, double step, double scale, double model_step,
                             std::size_t count)
{
    std::vector<double> out(count, 0.0);
    double last = static_cast<double>(values.size() - 1);
    for (std::size_t k = 0; k < count; ++k) {
        double position = static_cast<double>(k) * model_step / step;
        if (position > last)
            break;
        std::size_t below = static_cast<std::size_t>(position);
        double share = position - static_cast<double>(below);
        double upper = below + 1 < values.size() ? values[below + 1] : values[below];
        out[k] = scale * (values[below] + share * (upper - values[below]));
    }
    return out;
}

// GCC's vector extension gives plain SSE2 adds, which -O2 does not find in
// the loop on its own. Rows and slots are whole multiples of 8 floats.
using Quad = float __attribute__((vector_size(16)));

void add_blocks(float* target, const float* row, int count)
{
    for (int k = 0; k < count; k += 4) {
        Quad sum, term;
        std::memcpy(&sum, target + k, sizeof sum);
        std::memcpy(&term, row + k, sizeof term);
        sum += term;
        std::memcpy(target + k, &sum, sizeof sum);
    }
}

}

Channel::Channel(const Tables& tables, double ui_ps, double swing_scale, double target_step_ps)
    : ui_ps_(ui_ps)
{
    if (!(ui_ps > 0) || !(target_step_ps > 0) || !(swing_scale > 0))
        throw TableError("the unit interval, the model step and the swing scale must be positive");
    check_tables(tables);

    // A multiple of 8 samples a slot keeps the slot sums in whole vectors.
    samples_ = std::max(8, 8 * static_cast<int>(std::lround(ui_ps / (8 * target_step_ps))));
    double longest = std::max(
        {tables.victim.length_ps(), tables.neighbour_a.length_ps(), tables.neighbour_b.length_ps()});
    span_ = static_cast<int>(std::ceil(longest / ui_ps - 1e-9));
    if (span_ > 64)
        throw TableError("a pulse response lasts " + std::to_string(span_) + " unit intervals, at most 64 are modelled");
    chunks_ = (span_ + chunk_bits - 1) / chunk_bits;

    // lookup of every pattern of chunk_bits bits
    std::size_t length = static_cast<std::size_t>(chunks_ * chunk_bits * samples_);
    const Pulse* pulses[3] = {&tables.victim, &tables.neighbour_a, &tables.neighbour_b};
    std::vector<double> victim_pad;
    for (int node = 0; node < 2; ++node)
        for (int signal = 0; signal < 3; ++signal) {
            const Pulse& pulse = *pulses[signal];
            auto response = resample(node == 0 ? pulse.pad_mv : pulse.difference_mv, pulse.step_ps, swing_scale,
                                     step_ps(), length);
            if (node == 0 && signal == 0)
                victim_pad = response;

            auto& table = lookup_[node][signal];
            table.assign(static_cast<std::size_t>(chunks_ * patterns * samples_), 0.0f);
            for (int chunk = 0; chunk < chunks_; ++chunk)
                for (int pattern = 0; pattern < patterns; ++pattern) {
                    float* row = &table[static_cast<std::size_t>((chunk * patterns + pattern) * samples_)];
                    for (int bit = 0; bit < chunk_bits; ++bit) {
                        if (!(pattern >> bit & 1))
                            continue;
                        const double* source = &response[static_cast<std::size_t>((chunk * chunk_bits + bit) * samples_)];
                        for (int phase = 0; phase < samples_; ++phase)
                            row[phase] += static_cast<float>(source[phase]);
                    }
                }
        }

    // arrival of a rising step at the pad
    std::vector<double> step(length, 0.0);
    for (std::size_t k = 0; k < length; ++k)
        for (std::size_t back = 0; back <= k; back += static_cast<std::size_t>(samples_))
            step[k] += victim_pad[k - back];
    swing_mv_ = step.back();
    arrival_ps_ = -1;
    for (std::size_t k = 1; k < length; ++k)
        if (step[k - 1] < swing_mv_ / 2 && step[k] >= swing_mv_ / 2) {
            double share = (swing_mv_ / 2 - step[k - 1]) / (step[k] - step[k - 1]);
            arrival_ps_ = (static_cast<double>(k - 1) + share) * step_ps();
            break;
        }
    if (!(swing_mv_ > 0) || arrival_ps_ < 0)
        throw TableError("the victim's pulse response never settles to a positive swing");
}

void Channel::waveform(Node node, const Frame& frame, int first, int count, float* out) const
{
    const Bits* bits[3] = {&frame.victim, &frame.neighbour_a, &frame.neighbour_b};
    auto bit = [&](int signal, long n) -> std::uint64_t {
        const Bits& sequence = *bits[signal];
        return n >= 0 && n < static_cast<long>(sequence.size()) ? sequence[static_cast<std::size_t>(n)] & 1u : 0u;
    };

    // histories, bit r sent r slots back
    std::uint64_t history[3] = {0, 0, 0};
    for (int signal = 0; signal < 3; ++signal)
        for (long n = first - span_ + 1; n < first; ++n)
            history[signal] = history[signal] << 1 | bit(signal, n);

    const std::size_t bytes = static_cast<std::size_t>(samples_) * sizeof(float);
    for (int slot = 0; slot < count; ++slot) {
        float* target = out + static_cast<std::size_t>(slot) * samples_;
        bool written = false;
        for (int signal = 0; signal < 3; ++signal) {
            history[signal] = history[signal] << 1 | bit(signal, first + slot);
            const float* table = lookup_[node == Node::pad ? 0 : 1][signal].data();
            for (int chunk = 0; chunk < chunks_; ++chunk) {
                unsigned pattern = static_cast<unsigned>(history[signal] >> (chunk * chunk_bits)) & (patterns - 1);
                if (pattern == 0)
                    continue;
                const float* row = table + (chunk * patterns + pattern) * samples_;
                if (written)
                    add_blocks(target, row, samples_);
                else
                    std::memcpy(target, row, bytes);
                written = true;
            }
        }
        if (!written)
            std::memset(target, 0, bytes);
    }
}
