// ============================================================================
// lane.cpp : one DQ lane from pad to dq_deser words
// ============================================================================
#include "lane.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <string>

namespace {

struct Transition {
    int bit;
    int level;
    double time_ps;
};

}

Lane::Lane(const Tables& tables, const Channel& channel, double skew_ps)
    : tables_(tables), channel_(channel), skew_ps_(skew_ps)
{
}

void Lane::set_codes(const LaneCodes& codes)
{
    if (codes.trip_rise < 0 || codes.trip_rise >= trip_codes || codes.trip_fall < 0 || codes.trip_fall >= trip_codes)
        throw std::out_of_range("trip codes run from 0 to " + std::to_string(trip_codes - 1));
    if (codes.deskew < 0 || codes.deskew >= deskew_codes)
        throw std::out_of_range("deskew codes run from 0 to " + std::to_string(deskew_codes - 1));
    // With no hysteresis left the comparator would toggle on every sample.
    if (!(tables_.trip_rise_mv[codes.trip_rise] + tables_.trip_fall_mv[codes.trip_fall] > 0))
        throw std::out_of_range("trip codes " + std::to_string(codes.trip_rise) + " and "
                                + std::to_string(codes.trip_fall) + " leave no hysteresis");
    codes_ = codes;
}

// ============================================================================
// Frame, strobe and data path
// ============================================================================

Frame Lane::frame(const Bits& burst, const Bits& neighbour_a, const Bits& neighbour_b) const
{
    if (burst.empty() || burst.size() % 8 != 0)
        throw std::invalid_argument("a burst holds whole 8-bit words, got " + std::to_string(burst.size()) + " bits");
    for (const Bits* neighbour : {&neighbour_a, &neighbour_b})
        if (!neighbour->empty() && neighbour->size() != burst.size())
            throw std::invalid_argument("a neighbour sequence must be empty or as long as the burst");

    std::size_t length = preamble_bits + burst.size() + postamble_bits;
    Frame frame{Bits(length, 0), Bits(length, 0), Bits(length, 0)};
    for (std::size_t k = 0; k < burst.size(); ++k) {
        frame.victim[preamble_bits + k] = burst[k] & 1u;
        if (!neighbour_a.empty())
            frame.neighbour_a[preamble_bits + k] = neighbour_a[k] & 1u;
        if (!neighbour_b.empty())
            frame.neighbour_b[preamble_bits + k] = neighbour_b[k] & 1u;
    }
    return frame;
}

// Strobe edge j leaves its driver with data bit j and rides an equal trace,
// so it reaches its pad at the victim's own arrival time.
double Lane::sample_time(int sample, const Strobe& strobe) const
{
    if (strobe.codes.coarse < 0 || strobe.codes.coarse >= coarse_codes || strobe.codes.fine < 0
        || strobe.codes.fine >= fine_codes)
        throw std::out_of_range("strobe codes run from 0 to 15");
    return sample * channel_.ui_ps() + channel_.arrival_ps() + strobe.offset_ps
           + tables_.strobe_ps(strobe.codes.coarse, strobe.codes.fine, sample % 2 != 0);
}

std::vector<Crossing> Lane::crossings(const Frame& frame, int slots)
{
    const int samples = channel_.samples();
    scratch_.resize(static_cast<std::size_t>(slots) * samples);
    channel_.waveform(Node::difference, frame, preamble_bits, slots, scratch_.data());

    // dq_rx is held in reset until the gate opens, so the output starts low.
    int state = 0;
    std::vector<Crossing> found;
    compare(scratch_.data(), scratch_.size(), preamble_bits * channel_.ui_ps(), channel_.step_ps(),
            tables_.trip_rise_mv[codes_.trip_rise], tables_.trip_fall_mv[codes_.trip_fall], state, found);
    return found;
}

double Lane::overdrive_mv(int level, double peak_mv) const
{
    return level ? peak_mv - tables_.trip_rise_mv[codes_.trip_rise] : -peak_mv - tables_.trip_fall_mv[codes_.trip_fall];
}

double Lane::path_delay_ps(int level, double overdrive) const
{
    double deskew = level ? tables_.deskew_rise_ps[codes_.deskew] : tables_.deskew_fall_ps[codes_.deskew];
    return skew_ps_ + tables_.receiver_delay_ps(level, overdrive) + deskew;
}

std::vector<Edge> Lane::sampler_input(const std::vector<Crossing>& crossings) const
{
    std::vector<Edge> edges;
    for (const Crossing& crossing : crossings) {
        Edge edge;
        double overdrive = overdrive_mv(crossing.level, crossing.peak_mv);
        edge.time_ps = crossing.time_ps + path_delay_ps(crossing.level, overdrive);
        edge.level = crossing.level;
        edge.slope_mv_per_ps = crossing.slope_mv_per_ps;
        push_edge(edges, edge);
    }
    return edges;
}

// ============================================================================
// Read
// ============================================================================

LaneRead Lane::read(const Bits& burst, const Bits& neighbour_a, const Bits& neighbour_b, const Strobe& strobe)
{
    Frame bits = frame(burst, neighbour_a, neighbour_b);
    const int samples = preamble_bits + static_cast<int>(burst.size());
    const double ui = channel_.ui_ps();

    // simulate up to the last sample's hold time
    std::vector<double> times(static_cast<std::size_t>(samples));
    double latest = 0;
    for (int j = 0; j < samples; ++j)
        latest = std::max(latest, times[j] = sample_time(j, strobe));
    latest += std::max(tables_.hold_ps[0], tables_.hold_ps[1]);
    int end = std::max(preamble_bits + 1, static_cast<int>(std::ceil((latest - skew_ps_) / ui)) + 1);
    std::vector<Edge> edges = sampler_input(crossings(bits, end - preamble_bits));

    // sampler and dq_deser
    LaneRead result;
    result.words.assign(static_cast<std::size_t>(samples / 8), 0);
    result.undefined.assign(static_cast<std::size_t>(samples / 8), 0);
    for (int j = 0; j < samples; ++j) {
        double when = times[j];
        auto after = std::upper_bound(edges.begin(), edges.end(), when,
                                      [](double time, const Edge& edge) { return time < edge.time_ps; });
        int value = after == edges.begin() ? 0 : (after - 1)->level;

        // An edge inside the window is taken as a wrong bit: the complement
        // of what an ideal sampler would take at that instant.
        bool late = after != edges.begin() && (after - 1)->time_ps > when - tables_.setup_ps[value];
        bool early = after != edges.end() && after->time_ps < when + tables_.hold_ps[value];
        std::uint8_t mask = static_cast<std::uint8_t>(1u << (j % 8));
        if (late || early) {
            value = 1 - value;
            result.undefined[static_cast<std::size_t>(j / 8)] |= mask;
            ++result.undefined_bits;
        }
        if (value)
            result.words[static_cast<std::size_t>(j / 8)] |= mask;
    }
    return result;
}

int burst_errors(const LaneRead& read, const Bits& burst, int slip)
{
    int errors = 0;
    const long length = static_cast<long>(burst.size());
    for (long j = preamble_bits; j < preamble_bits + length; ++j) {
        long bit = j + slip - preamble_bits;
        int sent = bit >= 0 && bit < length ? burst[static_cast<std::size_t>(bit)] & 1 : 0;
        std::size_t word = static_cast<std::size_t>(j / 8);
        int received = word < read.words.size() ? read.words[word] >> (j % 8) & 1 : -1;
        errors += received != sent;
    }
    return errors;
}

// ============================================================================
// Figures
// ============================================================================

LaneFigures Lane::analyse(const Bits& burst, const Bits& neighbour_a, const Bits& neighbour_b, const Strobe& strobe,
                          const Noise& noise)
{
    Frame bits = frame(burst, neighbour_a, neighbour_b);
    const double ui = channel_.ui_ps();
    const double step = channel_.step_ps();
    const double arrival = channel_.arrival_ps();
    const int first = preamble_bits;
    const int last = preamble_bits + static_cast<int>(burst.size());
    const double trip_rise = tables_.trip_rise_mv[codes_.trip_rise];
    const double trip_fall = tables_.trip_fall_mv[codes_.trip_fall];

    // whole waveform, settled after the burst
    double latest = sample_time(last + 2, strobe) + std::max(tables_.hold_ps[0], tables_.hold_ps[1]);
    int end = std::max(last + channel_.span() + 2, static_cast<int>(std::ceil((latest - skew_ps_) / ui)) + 1);
    std::vector<Crossing> found = crossings(bits, end - first);
    std::vector<Edge> edges = sampler_input(found);
    const double start = first * ui;

    auto extreme = [&](double from, double to, int sign) {
        long begin = std::max(0L, static_cast<long>(std::ceil((from - start) / step)));
        long stop = std::min(static_cast<long>(scratch_.size()), static_cast<long>(std::ceil((to - start) / step)));
        double most = -std::numeric_limits<double>::infinity();
        long at = -1;
        for (long i = begin; i < stop; ++i)
            if (sign * scratch_[static_cast<std::size_t>(i)] > most) {
                most = sign * scratch_[static_cast<std::size_t>(i)];
                at = i;
            }
        if (at > 0 && at + 1 < static_cast<long>(scratch_.size()))
            most = refine_peak(sign * scratch_[static_cast<std::size_t>(at - 1)], most,
                               sign * scratch_[static_cast<std::size_t>(at + 1)]);
        return most;
    };

    // transitions at the pad, the step into the postamble included
    std::vector<Transition> transitions;
    for (int n = first; n <= last; ++n)
        if (bits.victim[n] != bits.victim[n - 1])
            transitions.push_back({n, bits.victim[n], n * ui + arrival});

    // transitions answered by crossings
    LaneFigures figures;
    std::size_t next = 0;
    int matched = 0;
    std::vector<const Crossing*> answer(bits.victim.size() + 1, nullptr);
    for (const Transition& transition : transitions) {
        while (next < found.size() && found[next].time_ps < transition.time_ps - ui / 2)
            ++next;
        if (next < found.size() && found[next].time_ps < transition.time_ps + ui / 2
            && found[next].level == transition.level) {
            answer[static_cast<std::size_t>(transition.bit)] = &found[next];
            ++matched;
            ++next;
        }
    }
    int counted = 0;
    for (const Crossing& crossing : found)
        counted += crossing.time_ps < last * ui + arrival + ui / 2;
    figures.missed_transitions = static_cast<int>(transitions.size()) - matched + (counted - matched);

    // first peaks
    figures.first_peak_rise_mv = figures.first_peak_fall_mv = std::numeric_limits<double>::infinity();
    for (const Transition& transition : transitions) {
        double peak = extreme(transition.time_ps - ui / 2, transition.time_ps + ui, transition.level ? 1 : -1);
        double& smallest = transition.level ? figures.first_peak_rise_mv : figures.first_peak_fall_mv;
        smallest = std::min(smallest, peak);
    }
    for (double* peak : {&figures.first_peak_rise_mv, &figures.first_peak_fall_mv})
        if (!std::isfinite(*peak))
            *peak = 0;

    // Hold windows run from a transition to the last instant at which a flip
    // still reaches the sampler before the run's last sample. A flip driven
    // by noise has an overdrive of about the noise rms, so it takes the
    // receiver's delay at that overdrive (972 ps at 5 mV at tt, against
    // 375 ps at 100 mV): a later flip only moves the next edge, which is the
    // same level, and the reads of the model show no error from it. A run
    // whose closing transition is missed keeps the older end, a quarter UI
    // before that transition. Every unit interval of a window is one trial of
    // the noise against the opposite trip, and a flip stays wrong to the end
    // of its run.
    std::vector<double> sample_times;
    for (int j = first; j < last + 2; ++j)
        sample_times.push_back(sample_time(j, strobe));
    std::vector<int> boundaries = {first};
    for (const Transition& transition : transitions)
        if (transition.bit > first && transition.bit < last)
            boundaries.push_back(transition.bit);
    boundaries.push_back(last);
    double expected_errors = 0;
    for (std::size_t r = 0; r + 1 < boundaries.size(); ++r) {
        int begin = boundaries[r], stop = boundaries[r + 1];
        int level = bits.victim[begin];
        double trip = level ? trip_fall : trip_rise;
        double from = begin * ui + arrival;
        double until = stop * ui + arrival - (bits.victim[stop] != bits.victim[stop - 1] ? ui / 4 : 0);
        if (const Crossing* closing = answer[static_cast<std::size_t>(stop)]) {
            int flip = 1 - level;
            double arrives = closing->time_ps + path_delay_ps(flip, overdrive_mv(flip, closing->peak_mv));
            double taken = -std::numeric_limits<double>::infinity();
            for (double when : sample_times)
                if (when < arrives)
                    taken = std::max(taken, when);
            double answered = path_delay_ps(flip, noise.noise_mv);
            until = std::min(closing->time_ps, taken - answered);
        }
        for (int q = 0; from + q * ui < until; ++q) {
            double excursion = extreme(from + q * ui, std::min(from + (q + 1) * ui, until), level ? -1 : 1);
            if (!std::isfinite(excursion))
                continue;
            double& largest = level ? figures.hold_excursion_fall_mv : figures.hold_excursion_rise_mv;
            largest = std::max(largest, excursion);
            double probability = tail(trip - excursion, noise.noise_mv);
            figures.false_flips += probability;
            expected_errors += probability * (stop - begin - q);
        }
    }
    figures.false_flip_ber = expected_errors / static_cast<double>(burst.size());

    // eye and margin at the sampler input
    if (figures.missed_transitions != 0)
        return figures;
    EyeOpening eye = eye_opening(edges, ui, sample_time(0, strobe));
    figures.eye_width_ui = eye.width_ps / ui;
    figures.eye_centre_offset_ps = eye.centre_ps > ui / 2 ? eye.centre_ps - ui : eye.centre_ps;

    std::vector<double> samples;
    for (int j = first; j < last; ++j)
        samples.push_back(sample_time(j, strobe));
    SamplerWindow window{tables_.setup_ps, tables_.hold_ps};
    Contour contour = timing_contour(samples, edges, window, noise, figures.false_flip_ber, ui);
    figures.ber_at_strobe = contour.ber_at_strobe;
    figures.margin_early_ps = contour.early_ps;
    figures.margin_late_ps = contour.late_ps;
    figures.margin_ui = (contour.early_ps + contour.late_ps) / ui;
    return figures;
}
