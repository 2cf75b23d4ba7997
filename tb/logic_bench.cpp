// ============================================================================
// logic_bench.cpp : byte logic cases on the link model
// ============================================================================
#include "Vabidqs_byte.h"
#include "link_harness.hpp"
#include "link_tables.hpp"
#include "options.hpp"
#include "verilated.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <ctime>
#include <iostream>
#include <map>
#include <memory>
#include <string>

namespace {

constexpr long training_limit = 40000;
constexpr int  guard_steps    = 2;      // EDGE_GUARD of the sequencer
constexpr int  trim_reads     = 88;     // both sides, every code read twice

// ============================================================================
// Outcome of one case
// ============================================================================

struct Outcome {
    bool        pass = true;
    std::string reason;
    bool        trim_fail_reported = false;

    void fail(const std::string& why)
    {
        if (pass)
            reason = why;
        pass = false;
    }
};

std::string text(const char* format, long a = 0, long b = 0, long c = 0, long d = 0)
{
    char buffer[200];
    std::snprintf(buffer, sizeof buffer, format, a, b, c, d);
    return buffer;
}

// ============================================================================
// Common steps
// ============================================================================

std::unique_ptr<LinkHarness> train(const LinkSetup& setup, Outcome& outcome,
                                   const std::function<void(LinkHarness&)>& settings = nullptr)
{
    auto harness = std::make_unique<LinkHarness>(setup);
    harness->run_cycles(4);
    harness->release_reset();
    harness->write_line(setup.full);
    if (settings)
        settings(*harness);
    if (!harness->wait_training(training_limit))
        outcome.fail("training never ended");
    return harness;
}

bool expect_trained(LinkHarness& harness, Outcome& outcome)
{
    if (harness.training_done())
        return true;
    std::uint16_t status = harness.read(address::status);
    outcome.fail(text("training failed, status 0x%04lx, step %ld, lanes 0x%02lx", status, status >> 12,
                      harness.read(address::lane_fail)));
    return false;
}

void expect_no_violation(LinkHarness& harness, Outcome& outcome)
{
    if (harness.code_violations != 0)
        outcome.fail(text("%ld code changes inside a burst", harness.code_violations));
}

// Mission reads compared word for word, each answered after the same delay
void check_reads(LinkHarness& harness, int count, Outcome& outcome)
{
    std::size_t first_read = harness.reads().size();
    harness.clear_delivered();
    for (int n = 0; n < count; ++n) {
        harness.write(address::control, 0x2);
        harness.run_cycles(60);
    }
    const auto& reads = harness.reads();
    const auto& words = harness.delivered();
    if (reads.size() != first_read + count) {
        outcome.fail(text("%ld reads requested for %ld commands", long(reads.size() - first_read), count));
        return;
    }
    if (words.size() != std::size_t(burst_words * count)) {
        outcome.fail(text("%ld words delivered for %ld reads", long(words.size()), count));
        return;
    }
    long delay = -1;
    for (int n = 0; n < count; ++n) {
        const ReadRecord& record = reads[first_read + n];
        long lag = words[burst_words * n].cycle - record.request_cycle;
        if (delay < 0)
            delay = lag;
        if (lag != delay)
            outcome.fail(text("read %ld delivered after %ld cycles, read 0 after %ld", n, lag, delay));
        for (int w = 0; w < burst_words; ++w)
            for (int l = 0; l < byte_lanes; ++l)
                if (words[burst_words * n + w].lanes[l] != record.sent[l][w]) {
                    outcome.fail(text("read %ld lane %ld word %ld: 0x%04lx", n, l, w,
                                      words[burst_words * n + w].lanes[l]));
                    return;
                }
    }
}

// Frame bit that edge j samples is j + ui_slip, from the logic's bit slip
std::array<int, byte_lanes> trained_slips(LinkHarness& harness)
{
    std::array<int, byte_lanes> slips{};
    int late = std::max(0, harness.reads().back().first_pulse);
    for (int l = 0; l < byte_lanes; ++l)
        slips[l] = 8 - harness.slip(l) - 2 * late;
    return slips;
}

// The model at the trained codes reads every lane without error at the
// slip that the logic trained, which the strobe delay also gives.
void check_alignment(LinkHarness& harness, Outcome& outcome)
{
    bool half = harness.codes().half;
    Byte& byte = harness.model(half);
    CodeState codes = harness.codes();
    std::array<Bits, byte_lanes> bursts;
    for (int l = 0; l < byte_lanes; ++l) {
        bursts[l] = harness.lane_prbs(l, burst_bits);
        byte.set_codes(l, codes.lanes[l]);
    }
    byte.set_strobe(codes.strobe);
    auto reads = byte.read(bursts);
    auto slips = trained_slips(harness);
    for (int l = 0; l < byte_lanes; ++l) {
        int errors = burst_errors(reads[l], bursts[l], slips[l]);
        const Bits& below = l > 0 ? bursts[l - 1] : Bits();
        const Bits& above = l < byte_lanes - 1 ? bursts[l + 1] : Bits();
        int from_delay = slip_from_delay(byte.lane(l), bursts[l], below, above, byte.strobe(), harness.ui_ps(),
                                         byte.channel().arrival_ps());
        if (errors != 0)
            outcome.fail(text("lane %ld reads %ld errors at ui_slip %ld", l, errors, slips[l]));
        else if (from_delay != slips[l])
            outcome.fail(text("lane %ld trained ui_slip %ld, strobe delay gives %ld", l, slips[l], from_delay));
    }
}

void expect_failure(LinkHarness& harness, Failure flag, Step step, int lane, Outcome& outcome)
{
    std::uint16_t status = harness.read(address::status);
    std::uint16_t lanes = harness.read(address::lane_fail);
    std::uint16_t trim = harness.read(address::trim_fail);
    if (!harness.training_failed()) {
        outcome.fail("training passed");
        return;
    }
    if (!((status >> (4 + int(flag))) & 1))
        outcome.fail(text("status 0x%04lx lacks flag %ld", status, int(flag)));
    if ((status >> 12) != int(step))
        outcome.fail(text("failed at step %ld, expected %ld", status >> 12, int(step)));
    if (lane >= 0 && !((lanes >> lane) & 1))
        outcome.fail(text("lane %ld not in LANE_FAIL 0x%02lx", lane, lanes));
    if (flag == Failure::trim) {
        bool shown = lane >= 0 && (((trim >> lane) & 1) || ((trim >> (8 + lane)) & 1));
        if (!shown)
            outcome.fail(text("TRIM_FAIL 0x%04lx lacks lane %ld", trim, lane));
        outcome.trim_fail_reported = shown && ((status >> (4 + int(Failure::trim))) & 1);
    }
}

// ============================================================================
// Reads of one step, from the record of every read
// ============================================================================

// Runs of reads issued every twelve cycles
std::vector<std::vector<int>> batches(const std::vector<ReadRecord>& reads, int from, int to)
{
    std::vector<std::vector<int>> groups;
    for (int i = from; i < to; ++i) {
        if (groups.empty() || reads[i].request_cycle - reads[i - 1].request_cycle != 12)
            groups.emplace_back();
        groups.back().push_back(i);
    }
    return groups;
}

// Strobe codes on the logic's fine scale
int position(const CodeState& codes, const std::array<int, 4>& weights)
{
    int tap = 0;
    for (int bit = 0; bit < 4; ++bit)
        if ((codes.strobe.coarse >> bit) & 1)
            tap += weights[bit];
    return tap + codes.strobe.fine;
}

bool uniform_trips(const CodeState& codes, int code)
{
    for (const LaneCodes& lane : codes.lanes)
        if (lane.trip_rise != code || lane.trip_fall != code)
            return false;
    return true;
}

// Trip codes of the coarse scan, in the order tried
std::vector<int> scan_codes(const std::vector<ReadRecord>& reads)
{
    std::vector<int> codes;
    for (const ReadRecord& record : reads) {
        if (record.codes.strobe.fine != 0 || record.codes.strobe.coarse != 15)
            continue;
        int code = record.codes.lanes[0].trip_rise;
        if (uniform_trips(record.codes, code))
            codes.push_back(code);
    }
    return codes;
}

// ============================================================================
// Model windows and edges
// ============================================================================

struct Window {
    int low  = -1;
    int high = -1;
};

// Complete eyes of one lane over the coarse taps, as first and last tap
std::vector<std::pair<int, int>> coarse_eyes(const std::array<bool, coarse_codes>& passes)
{
    std::vector<std::pair<int, int>> eyes;
    for (int t = 1; t < coarse_codes - 1; ++t)
        if (passes[t] && !passes[t - 1]) {
            int end = t;
            while (end + 1 < coarse_codes && passes[end + 1])
                ++end;
            if (end < coarse_codes - 1)
                eyes.push_back({t, end});
        }
    return eyes;
}

// ============================================================================
// Cases
// ============================================================================

struct Bench {
    std::string folder;
    std::map<std::string, TableSet> full;
    std::map<std::string, TableSet> half;

    const TableSet& tables(const std::string& corner, bool at_half = false)
    {
        auto& cache = at_half ? half : full;
        auto found = cache.find(corner);
        if (found == cache.end())
            found = cache.emplace(corner, bench_tables(folder, corner, at_half)).first;
        return found->second;
    }

    std::string suffix(const std::string& corner)
    {
        return tables(corner).synthetic ? "_synthetic" : "";
    }

    LinkSetup setup(const std::string& corner)
    {
        LinkSetup setup;
        setup.full = tables(corner).tables;
        for (int l = 0; l < byte_lanes; ++l)
            setup.skew_ps[l] = 12.0 * (l % 3) - 10.0;
        return setup;
    }
};

Outcome nominal(Bench& bench, const std::string& corner, int latency, long& cycles)
{
    Outcome outcome;
    LinkSetup setup = bench.setup(corner);
    setup.latency = latency;
    auto harness = train(setup, outcome);
    cycles = harness->done_cycle - harness->reset_release_cycle;
    if (!expect_trained(*harness, outcome))
        return outcome;
    int found = harness->read(address::latency);
    if (found != latency)
        outcome.fail(text("latency found %ld, true %ld", found, latency));
    expect_no_violation(*harness, outcome);
    check_alignment(*harness, outcome);
    check_reads(*harness, 4, outcome);
    return outcome;
}

Outcome stuck_low(Bench& bench)
{
    Outcome outcome;
    LinkSetup setup = bench.setup("tt");
    setup.stuck_low_lane = 3;
    auto harness = train(setup, outcome);
    expect_failure(*harness, Failure::trim, Step::trim, 3, outcome);
    return outcome;
}

Outcome gate_shut(Bench& bench)
{
    Outcome outcome;
    LinkSetup setup = bench.setup("tt");
    setup.gate_shut = true;
    auto harness = train(setup, outcome);
    expect_failure(*harness, Failure::gate, Step::gate, -1, outcome);
    return outcome;
}

double peak_mv(const Pulse& pulse)
{
    double peak = 0;
    for (double value : pulse.difference_mv)
        peak = std::max(peak, std::fabs(value));
    return peak;
}

// Lane 2 reads through a trace whose crosstalk is at least five times as
// strong, and strong enough that both neighbours' peaks together exceed the
// victim's by 15%, so that the neighbours' bumps reach past its first peak
// and no trip code separates them.
Outcome ringing_beyond_trim(Bench& bench)
{
    Outcome outcome;
    LinkSetup setup = bench.setup("tt");
    Tables ringing = setup.full;
    double coupled = peak_mv(ringing.neighbour_a) + peak_mv(ringing.neighbour_b);
    double scale = std::max(5.0, 1.15 * peak_mv(ringing.victim) / coupled);
    for (Pulse* pulse : {&ringing.neighbour_a, &ringing.neighbour_b}) {
        for (double& value : pulse->pad_mv)
            value *= scale;
        for (double& value : pulse->difference_mv)
            value *= scale;
    }
    setup.odd_lane = 2;
    setup.odd_tables = ringing;
    auto harness = train(setup, outcome);
    expect_failure(*harness, Failure::trim, Step::trim, 2, outcome);
    return outcome;
}

// The edges that the fine scan found, as the deskew searches show them,
// against each lane's edges in the same reads
Outcome known_eye_edge(Bench& bench)
{
    Outcome outcome;
    LinkSetup setup = bench.setup("tt");
    auto harness = train(setup, outcome);
    if (!expect_trained(*harness, outcome))
        return outcome;
    const auto& reads = harness->reads();
    std::array<int, 4> weights = coarse_weights(setup.full);
    CodeState final_codes = harness->codes();

    int first_deskew = -1;
    for (int i = 0; i < int(reads.size()) && first_deskew < 0; ++i)
        if (reads[i].codes.lanes[0].deskew != 0)
            first_deskew = i;
    int first_scan = -1;
    for (int i = first_deskew - 1; i >= 0; --i) {
        bool trimmed = true;
        for (int l = 0; l < byte_lanes; ++l)
            trimmed = trimmed && reads[i].codes.lanes[l].trip_rise == final_codes.lanes[l].trip_rise
                      && reads[i].codes.lanes[l].trip_fall == final_codes.lanes[l].trip_fall
                      && reads[i].codes.lanes[l].deskew == 0;
        if (!trimmed)
            break;
        first_scan = i;
    }
    if (first_deskew < 0 || first_scan < 0) {
        outcome.fail("eye scan reads not found");
        return outcome;
    }
    auto groups = batches(reads, first_scan, first_deskew);
    if (groups.size() != 3) {
        outcome.fail(text("eye scan made %ld batches, expected 3", long(groups.size())));
        return outcome;
    }

    // Left edge: first position from which the lane passes to the end of
    // the left batch; right edge: last position before the lane first fails
    // in the right batch.
    int left_latest = -1, right_latest = -1;
    for (int l = 0; l < byte_lanes; ++l) {
        int left = -1;
        for (int i : groups[1]) {
            bool pass = read_passes(reads[i].delivered[l], false);
            if (!pass)
                left = -1;
            else if (left < 0)
                left = position(reads[i].codes, weights);
        }
        int right = -1;
        for (int i : groups[2]) {
            if (!read_passes(reads[i].delivered[l], false))
                break;
            right = position(reads[i].codes, weights);
        }
        left_latest = std::max(left_latest, left);
        right_latest = std::max(right_latest, right);
    }

    int scan_left = position(reads[first_deskew].codes, weights) - guard_steps;
    int scan_right = first_deskew + 5 < int(reads.size())
                         ? position(reads[first_deskew + 5].codes, weights) + guard_steps
                         : -1;
    if (std::abs(scan_left - left_latest) > 1)
        outcome.fail(text("left edge found at %ld, the model's at %ld", scan_left, left_latest));
    if (std::abs(scan_right - right_latest) > 1)
        outcome.fail(text("right edge found at %ld, the model's at %ld", scan_right, right_latest));
    std::printf("  known_eye_edge: left %d (model %d), right %d (model %d), fine positions\n", scan_left,
                left_latest, scan_right, right_latest);
    return outcome;
}

// Strobe a whole unit interval later at its pad, so that the scan starts
// one eye further on
Outcome above_second_eye(Bench& bench)
{
    Outcome outcome;
    LinkSetup setup = bench.setup("tt");
    setup.strobe_offset_ps = 625;
    auto harness = train(setup, outcome);
    if (!expect_trained(*harness, outcome))
        return outcome;

    // Earliest complete eye of every lane on the coarse taps at the trained
    // trips, with the alignment that each tap reads
    Byte& byte = harness->model();
    CodeState codes = harness->codes();
    std::array<Bits, byte_lanes> bursts;
    for (int l = 0; l < byte_lanes; ++l) {
        bursts[l] = harness->lane_prbs(l, burst_bits);
        byte.set_codes(l, {codes.lanes[l].trip_rise, codes.lanes[l].trip_fall, 0});
    }
    std::array<std::array<bool, coarse_codes>, byte_lanes> passes{};
    std::array<std::array<int, coarse_codes>, byte_lanes> slips{};
    for (int t = 0; t < coarse_codes; ++t) {
        byte.set_strobe({t, 0});
        auto reads = byte.read(bursts);
        for (int l = 0; l < byte_lanes; ++l) {
            passes[l][t] = read_passes(reads[l], false);
            const Bits& below = l > 0 ? bursts[l - 1] : Bits();
            const Bits& above = l < byte_lanes - 1 ? bursts[l + 1] : Bits();
            slips[l][t] = slip_from_delay(byte.lane(l), bursts[l], below, above, byte.strobe(), 625,
                                          byte.channel().arrival_ps());
        }
    }
    // The earliest alignment at which every lane shows a complete eye
    auto trained = trained_slips(*harness);
    int earliest = 99;
    for (int slip = 0; slip < 4 && earliest == 99; ++slip) {
        bool every = true;
        for (int l = 0; l < byte_lanes; ++l) {
            bool seen = false;
            for (auto [first, last] : coarse_eyes(passes[l]))
                seen = seen || slips[l][(first + last) / 2] == slip;
            every = every && seen;
        }
        if (every)
            earliest = slip;
    }
    for (int l = 0; l < byte_lanes; ++l)
        if (trained[l] != earliest)
            outcome.fail(text("lane %ld trained on ui_slip %ld, the earliest complete set is %ld", l, trained[l],
                              earliest));
    std::printf("  scan_above_second_eye: trained ui_slip %d, earliest complete set %d\n", trained[0], earliest);
    check_alignment(*harness, outcome);
    check_reads(*harness, 4, outcome);
    return outcome;
}

// Odd lanes 50 ps late, with the strobe offset where tap 0 falls between
// the two groups' eye edges
Outcome skew_across_edge(Bench& bench)
{
    Outcome outcome;
    LinkSetup setup = bench.setup("tt");
    for (int l = 0; l < byte_lanes; ++l)
        setup.skew_ps[l] = (l % 2) ? 50 : 0;

    double chosen = -1;
    {
        ByteSetup byte_setup;
        byte_setup.skew_ps = setup.skew_ps;
        Byte byte(setup.full, byte_setup);
        LinkHarness probe(setup);
        std::array<Bits, byte_lanes> bursts;
        for (int l = 0; l < byte_lanes; ++l) {
            bursts[l] = probe.lane_prbs(l, burst_bits);
            byte.set_codes(l, {16, 16, 0});
        }
        for (double offset = 0; offset < 625 && chosen < 0; offset += 5) {
            byte.set_strobe_offset(offset);
            byte.set_strobe({0, 0});
            auto reads = byte.read(bursts);
            bool split = true;
            for (int l = 0; l < byte_lanes; ++l)
                split = split && read_passes(reads[l], false) == (l % 2 == 0);
            if (split)
                chosen = offset;
        }
    }
    if (chosen < 0) {
        outcome.fail("no strobe offset splits the lanes at tap 0");
        return outcome;
    }
    setup.strobe_offset_ps = chosen;
    auto harness = train(setup, outcome);
    if (!expect_trained(*harness, outcome))
        return outcome;
    auto slips = trained_slips(*harness);
    for (int l = 1; l < byte_lanes; ++l)
        if (slips[l] != slips[0])
            outcome.fail(text("lanes 0 and %ld trained one unit interval apart (%ld, %ld)", l, slips[0], slips[l]));
    check_alignment(*harness, outcome);
    check_reads(*harness, 4, outcome);
    std::printf("  skew_50ps_across_eye_edge: strobe offset %.0f ps, ui_slip %d\n", chosen, slips[0]);
    return outcome;
}

Outcome lane_early(Bench& bench)
{
    Outcome outcome;
    LinkSetup setup = bench.setup("tt");
    setup.skew_ps[5] = -150;
    auto harness = train(setup, outcome);
    if (!expect_trained(*harness, outcome))
        return outcome;
    // Eye centres against the strobe at the trained codes. The receiver's
    // delay depends on each lane's trips, so the deskew codes alone do not
    // show where the lanes land.
    CodeState codes = harness->codes();
    Byte& byte = harness->model();
    std::array<Bits, byte_lanes> bursts;
    for (int l = 0; l < byte_lanes; ++l) {
        bursts[l] = harness->lane_prbs(l, burst_bits);
        byte.set_codes(l, codes.lanes[l]);
    }
    byte.set_strobe(codes.strobe);
    auto figures = byte.analyse(bursts);
    double others = 0;
    for (int l = 0; l < byte_lanes; ++l)
        if (l != 5)
            others += figures[l].eye_centre_offset_ps;
    others /= byte_lanes - 1;
    double apart = figures[5].eye_centre_offset_ps - others;
    if (std::fabs(apart) > 20)
        outcome.fail(text("lane 5 lands %ld ps from the others after deskew", std::lround(apart)));
    std::printf("  lane_150ps_early: lane 5 eye centre %.1f ps from the others' mean\n", apart);
    auto slips = trained_slips(*harness);
    for (int l = 1; l < byte_lanes; ++l)
        if (slips[l] != slips[0])
            outcome.fail(text("lane %ld aligned on ui_slip %ld, lane 0 on %ld", l, slips[l], slips[0]));
    check_alignment(*harness, outcome);
    check_reads(*harness, 4, outcome);
    return outcome;
}

// The gate must open five to nine strobe cycles before the first toggle,
// and a drift of one strobe cycle either way must lose no word.
Outcome gate_drift(Bench& bench)
{
    Outcome outcome;
    LinkSetup setup = bench.setup("tt");
    auto harness = train(setup, outcome);
    if (!expect_trained(*harness, outcome))
        return outcome;
    check_reads(*harness, 2, outcome);
    double lead = harness->reads().back().gate_lead;
    if (lead < 5 || lead > 9)
        outcome.fail(text("gate opens %ld.%ld strobe cycles before the first toggle", long(lead),
                          std::lround(10 * lead) % 10));
    std::printf("  gate_drift: gate opens %.2f strobe cycles ahead", lead);
    for (double drift : {1250.0, -1250.0}) {
        harness->set_drift_ps(drift);
        harness->run_cycles(40);
        check_reads(*harness, 3, outcome);
        double moved = harness->reads().back().gate_lead;
        std::printf(", %.2f at %+.0f ps", moved, drift);
        if (moved <= 0 || moved > 12)
            outcome.fail(text("gate opens outside the static preamble at a drift of %ld ps", long(drift)));
    }
    std::printf("\n");
    expect_no_violation(*harness, outcome);
    return outcome;
}

// The falling DAC has 1.35 times the step of the rising one, so the two
// windows differ in width by several codes.
Outcome unequal_windows(Bench& bench)
{
    Outcome outcome;
    LinkSetup setup = bench.setup("tt");
    for (double& trip : setup.full.trip_fall_mv)
        trip *= 1.35;
    auto harness = train(setup, outcome);
    if (!expect_trained(*harness, outcome))
        return outcome;

    // Trim reads: the rising sweep from code 0 with the falling trip held,
    // then the falling sweep, each code read twice in succession
    const auto& reads = harness->reads();
    int from = -1;
    for (int i = 0; i < int(reads.size()) && from < 0; ++i)
        if (reads[i].codes.lanes[0].trip_rise == 0 && reads[i].codes.lanes[0].trip_fall != 0)
            from = i;
    if (from < 0 || from + trim_reads > int(reads.size())) {
        outcome.fail("trim reads not found");
        return outcome;
    }
    int held = reads[from].codes.lanes[0].trip_fall;

    // Either read passing, and both
    struct Seen {
        std::map<int, bool> either;
        std::map<int, bool> both;
    };
    std::array<std::array<Seen, 2>, byte_lanes> seen;
    for (int i = from; i < from + trim_reads; i += 2) {
        const CodeState& first = reads[i].codes;
        const CodeState& second = reads[i + 1].codes;
        int side = i - from < trim_reads / 2 ? 0 : 1;
        for (int l = 0; l < byte_lanes; ++l) {
            int code = side == 0 ? first.lanes[l].trip_rise : first.lanes[l].trip_fall;
            int other = side == 0 ? first.lanes[l].trip_fall : first.lanes[l].trip_rise;
            int repeat = side == 0 ? second.lanes[l].trip_rise : second.lanes[l].trip_fall;
            if (other != held || repeat != code || first.lanes[l].deskew != 0) {
                outcome.fail(text("trim read %ld on lane %ld is not a pair at the held code", i, l));
                return outcome;
            }
            bool a = read_passes(reads[i].delivered[l], false);
            bool b = read_passes(reads[i + 1].delivered[l], false);
            seen[l][side].either[code] = a || b;
            seen[l][side].both[code] = a && b;
        }
    }

    // Windows by the trim's own search: coarse codes a fourth apart, then
    // single codes outward from them while they pass. The lower edge counts
    // codes that passed in both reads, the upper edge those that passed in
    // either.
    auto passes_in = [](const std::map<int, bool>& map, int code) {
        auto at = map.find(code);
        return at != map.end() && at->second;
    };
    auto window = [&](const Seen& side) {
        Window found, strict;
        for (int code = 0; code < trip_codes; code += 4) {
            if (passes_in(side.either, code)) {
                if (found.low < 0)
                    found.low = code;
                found.high = code;
            }
            if (passes_in(side.both, code) && strict.low < 0)
                strict.low = code;
        }
        if (strict.low >= 0)
            found.low = strict.low;
        int low = found.low, high = found.high;
        while (low > 0 && found.low - low < 3 && passes_in(side.both, low - 1))
            --low;
        while (high - found.high < 3 && passes_in(side.either, high + 1))
            ++high;
        found.low = low;
        found.high = high;
        return found;
    };

    CodeState codes = harness->codes();
    int margin = harness->read(address::trim_margin);
    int narrower = 0, total = 0;
    for (int l = 0; l < byte_lanes; ++l) {
        Window rise = window(seen[l][0]);
        Window fall = window(seen[l][1]);
        int width = std::min(rise.high - rise.low, fall.high - fall.low);
        int distance = width - ((width * margin + 32) >> 6);
        int below_rise = rise.high - codes.lanes[l].trip_rise;
        int below_fall = fall.high - codes.lanes[l].trip_fall;
        narrower += (fall.high - fall.low) < (rise.high - rise.low);
        total += std::abs((rise.high - rise.low) - (fall.high - fall.low));
        if (below_rise != distance || below_fall != distance)
            outcome.fail(text("lane %ld trips %ld and %ld codes below the tops, the narrower window gives %ld", l,
                              below_rise, below_fall, distance));
    }
    std::printf("  unequal_windows: falling window narrower on %d lanes, widths differ by %.1f codes on average\n",
                narrower, total / double(byte_lanes));
    return outcome;
}

// At 200 mV the coarse scan moves to an eighth, then three eighths of the
// range, while no code gives every lane a common tap.
Outcome low_swing(Bench& bench)
{
    Outcome outcome;
    LinkSetup setup = bench.setup("ss");
    setup.swing_scale = 0.5;
    auto harness = train(setup, outcome);
    if (expect_trained(*harness, outcome)) {
        check_alignment(*harness, outcome);
        check_reads(*harness, 2, outcome);
    }
    auto tried = scan_codes(harness->reads());
    std::printf("  ss_200mv: scan codes");
    for (int code : tried)
        std::printf(" %d", code);
    std::printf("\n");
    const int rule[] = {16, 8, 24};
    if (tried.empty() || tried.size() > 3)
        outcome.fail(text("the coarse scan ran %ld times", long(tried.size())));
    for (std::size_t k = 0; k < tried.size() && k < 3; ++k)
        if (tried[k] != rule[k])
            outcome.fail(text("scan %ld at code %ld, expected %ld", long(k), tried[k], rule[k]));
    return outcome;
}

Outcome half_and_back(Bench& bench, double& half_us)
{
    Outcome outcome;
    LinkSetup setup = bench.setup("tt");
    setup.half = bench.tables("tt", true).tables;
    auto harness = train(setup, outcome);
    if (!expect_trained(*harness, outcome))
        return outcome;

    // The half-speed set may come from another source than the full-rate one.
    long start = harness->cycles();
    harness->write_line(*setup.half, true);
    harness->write(address::mode, 0x1);
    if (!harness->wait_training(training_limit) || !expect_trained(*harness, outcome))
        return outcome.pass ? (outcome.fail("half-speed training never ended"), outcome) : outcome;
    half_us = (harness->done_cycle - start) * 0.02;
    check_alignment(*harness, outcome);
    check_reads(*harness, 2, outcome);

    harness->write_line(setup.full);
    harness->write(address::mode, 0x0);
    if (!harness->wait_training(training_limit) || !expect_trained(*harness, outcome))
        return outcome.pass ? (outcome.fail("full-rate training never ended"), outcome) : outcome;
    check_alignment(*harness, outcome);
    check_reads(*harness, 2, outcome);
    expect_no_violation(*harness, outcome);
    return outcome;
}

Outcome idle_exit(Bench& bench)
{
    Outcome outcome;
    for (int latency : {8, 24}) {
        LinkSetup setup = bench.setup("tt");
        setup.latency = latency;
        auto harness = train(setup, outcome);
        if (!expect_trained(*harness, outcome))
            return outcome;
        CodeState held = harness->codes();
        harness->write(address::mode, 0x2);
        harness->run_cycles(30);
        if (harness->top().en || harness->top().gate_en || !harness->top().div_rst)
            outcome.fail("idle left the bias or the gate on");

        std::size_t before = harness->reads().size();
        harness->clear_delivered();
        harness->en_rise_cycle = -1;
        harness->write(address::mode, 0x0);
        harness->run_cycles(latency + 40);
        if (harness->reads().size() != before + 1) {
            outcome.fail("no exit read");
            return outcome;
        }
        const ReadRecord& exit_read = harness->reads()[before];
        long lead = harness->en_rise_cycle - exit_read.request_cycle;
        if (lead != latency - 5)
            outcome.fail(text("L = %ld: en rose %ld cycles after the exit read", latency, lead));
        if (harness->codes() != held)
            outcome.fail(text("L = %ld: codes changed over idle", latency));
        const auto& words = harness->delivered();
        if (words.size() != burst_words) {
            outcome.fail(text("L = %ld: exit read delivered %ld words", latency, long(words.size())));
            continue;
        }
        for (int w = 0; w < burst_words; ++w)
            for (int l = 0; l < byte_lanes; ++l)
                if (words[w].lanes[l] != exit_read.sent[l][w])
                    outcome.fail(text("L = %ld: exit read lane %ld word %ld differs", latency, l, w));
    }
    return outcome;
}


// ============================================================================
// Common taps of lanes with unequal skew
// ============================================================================

using TapMap = std::array<std::array<bool, coarse_codes>, byte_lanes>;

// First longest run of passing taps, as first tap and length
std::pair<int, int> longest_run(const std::array<bool, coarse_codes>& passes)
{
    int best_start = 0, best_length = 0, start = 0, length = 0;
    for (int t = 0; t < coarse_codes; ++t) {
        if (!passes[t]) {
            length = 0;
            continue;
        }
        if (length == 0)
            start = t;
        if (++length > best_length) {
            best_length = length;
            best_start = start;
        }
    }
    return {best_start, best_length};
}

// Lanes whose own longest run leaves out the byte's longest common run
int lanes_off_common(const TapMap& map)
{
    std::array<bool, coarse_codes> common{};
    for (int t = 0; t < coarse_codes; ++t) {
        common[t] = true;
        for (int l = 0; l < byte_lanes; ++l)
            common[t] = common[t] && map[l][t];
    }
    auto [first, length] = longest_run(common);
    if (length == 0)
        return 0;
    int off = 0;
    for (int l = 0; l < byte_lanes; ++l) {
        auto [start, span] = longest_run(map[l]);
        off += first < start || first + length > start + span;
    }
    return off;
}

// The model's coarse scan at one trip code, strobe taps at fine code 0
TapMap model_scan(const LinkSetup& setup, int code)
{
    ByteSetup byte_setup;
    byte_setup.skew_ps = setup.skew_ps;
    Byte byte(setup.full, byte_setup);
    LinkHarness probe(setup);
    std::array<Bits, byte_lanes> bursts;
    for (int l = 0; l < byte_lanes; ++l) {
        bursts[l] = probe.lane_prbs(l, burst_bits);
        byte.set_codes(l, {code, code, 0});
    }
    TapMap map{};
    for (int t = 0; t < coarse_codes; ++t) {
        byte.set_strobe({t, 0});
        auto reads = byte.read(bursts);
        for (int l = 0; l < byte_lanes; ++l)
            map[l][t] = read_passes(reads[l], false);
    }
    return map;
}

// The last full coarse scan of a training, as the logic read it, and the
// index of its last read
int last_scan(const std::vector<ReadRecord>& reads, TapMap& map)
{
    int found = -1;
    for (int i = 0; i + coarse_codes <= int(reads.size()); ++i) {
        bool scan = true;
        int code = reads[i].codes.lanes[0].trip_rise;
        for (int t = 0; t < coarse_codes && scan; ++t) {
            const CodeState& codes = reads[i + t].codes;
            scan = codes.strobe.coarse == t && codes.strobe.fine == 0 && uniform_trips(codes, code);
            for (const LaneCodes& lane : codes.lanes)
                scan = scan && lane.deskew == 0;
        }
        if (!scan)
            continue;
        found = i + coarse_codes - 1;
        for (int t = 0; t < coarse_codes; ++t)
            for (int l = 0; l < byte_lanes; ++l)
                map[l][t] = read_passes(reads[i + t].delivered[l], false);
    }
    return found;
}

// Strobe position and deskew codes of the trim reads by the rule: the
// longest common run's middle tap, each lane's run around it kept within
// the shortest run's length of it, the strobe on the latest lane's centre
// and the others delayed to it.
struct TrimStart {
    int                             position = 0;
    std::array<int, byte_lanes>     deskew{};
};

TrimStart trim_start(const TapMap& map, const std::array<int, 4>& weights, int ratio)
{
    std::array<int, coarse_codes> tap{};
    for (int c = 0; c < coarse_codes; ++c)
        for (int bit = 0; bit < 4; ++bit)
            if ((c >> bit) & 1)
                tap[c] += weights[bit];

    std::array<bool, coarse_codes> common{};
    for (int t = 0; t < coarse_codes; ++t) {
        common[t] = true;
        for (int l = 0; l < byte_lanes; ++l)
            common[t] = common[t] && map[l][t];
    }
    auto [first, length] = longest_run(common);
    int middle = first + (length - 1) / 2;

    std::array<int, byte_lanes> low{}, high{};
    int shortest = 15;
    for (int l = 0; l < byte_lanes; ++l) {
        low[l] = high[l] = middle;
        while (low[l] > 0 && map[l][low[l] - 1])
            --low[l];
        while (high[l] < coarse_codes - 1 && map[l][high[l] + 1])
            ++high[l];
        shortest = std::min(shortest, high[l] - low[l]);
    }
    TrimStart start;
    std::array<int, byte_lanes> centre{};
    for (int l = 0; l < byte_lanes; ++l) {
        low[l] = std::max(low[l], middle - shortest - 1);
        high[l] = std::min(high[l], middle + shortest + 1);
        centre[l] = (tap[low[l]] + tap[high[l]] + 1) / 2;
        start.position = std::max(start.position, centre[l]);
    }
    for (int l = 0; l < byte_lanes; ++l)
        start.deskew[l] = std::min(31, ((start.position - centre[l]) * ratio + 8) / 16);
    return start;
}

// Codes of one trained byte, as the comparison prints them
std::string code_text(const CodeState& codes, const std::array<int, byte_lanes>& slips)
{
    std::string line = text("crs %ld fin %ld,", codes.strobe.coarse, codes.strobe.fine);
    for (int l = 0; l < byte_lanes; ++l)
        line += text(" %ld/%ld/%ld/%ld", codes.lanes[l].trip_rise, codes.lanes[l].trip_fall,
                     codes.lanes[l].deskew, slips[l]);
    return line;
}

// Eight lanes skewed apart by up to 150 ps, drawn with a fixed seed until
// the model's scan at the scan code gives some lane a longest run that
// leaves out the byte's longest common run.
Outcome common_taps(Bench& bench, const std::string& corner)
{
    Outcome outcome;
    LinkSetup setup = bench.setup(corner);
    int code = 16;
    std::uint32_t state = 17;
    auto draw = [&state] {
        state = state * 1664525u + 1013904223u;
        return int((state >> 8) % 151);
    };
    int off = 0, tries = 0;
    for (; tries < 40 && off == 0; ++tries) {
        for (int l = 0; l < byte_lanes; ++l)
            setup.skew_ps[l] = draw();
        setup.skew_ps[tries % byte_lanes] = 0;
        setup.skew_ps[(tries + 3) % byte_lanes] = 150;
        off = lanes_off_common(model_scan(setup, code));
    }
    if (off == 0) {
        outcome.fail("no skew set of 40 splits a lane's longest run from the common run");
        return outcome;
    }
    std::string skews;
    for (double skew : setup.skew_ps)
        skews += text(" %ld", std::lround(skew));
    std::printf("  common_taps_%s: skews%s ps (set %d)\n", corner.c_str(), skews.c_str(), tries);

    auto harness = train(setup, outcome);
    if (!expect_trained(*harness, outcome))
        return outcome;

    // The rule against the trim reads that follow the scan
    TapMap map{};
    const auto& reads = harness->reads();
    int last = last_scan(reads, map);
    if (last < 0 || last + 1 >= int(reads.size())) {
        outcome.fail("coarse scan reads not found");
        return outcome;
    }
    int seen_off = lanes_off_common(map);
    std::array<int, 4> weights = coarse_weights(setup.full);
    TrimStart expected = trim_start(map, weights, deskew_per_fine(setup.full));
    // Latest tap at or below the rule's position, the rest in fine steps
    const CodeState& trim = reads[last + 1].codes;
    int coarse = 0, tap = 0;
    for (int c = 1; c < coarse_codes; ++c) {
        int at = 0;
        for (int bit = 0; bit < 4; ++bit)
            if ((c >> bit) & 1)
                at += weights[bit];
        if (at <= expected.position) {
            coarse = c;
            tap = at;
        }
    }
    int fine = std::min(fine_codes - 1, expected.position - tap);
    std::printf("  common_taps_%s: %d lanes off the common run in the logic's scan, trim strobe (%d, %d),"
                " rule (%d, %d)\n", corner.c_str(), seen_off, trim.strobe.coarse, trim.strobe.fine, coarse, fine);
    if (seen_off == 0)
        outcome.fail("the logic's scan put every lane's longest run on the common run");
    if (trim.strobe.coarse != coarse || trim.strobe.fine != fine)
        outcome.fail(text("trim reads at (%ld, %ld), the rule gives (%ld, %ld)", trim.strobe.coarse, trim.strobe.fine,
                          coarse, fine));
    for (int l = 0; l < byte_lanes; ++l)
        if (trim.lanes[l].deskew != expected.deskew[l])
            outcome.fail(text("lane %ld trim deskew %ld, the rule gives %ld", l, trim.lanes[l].deskew,
                              expected.deskew[l]));

    expect_no_violation(*harness, outcome);
    check_alignment(*harness, outcome);
    check_reads(*harness, 4, outcome);
    std::printf("  common_taps_%s: %s\n", corner.c_str(), code_text(harness->codes(), trained_slips(*harness)).c_str());
    return outcome;
}


// ============================================================================
// Eye edge in the fall-back band of a coarse boundary
// ============================================================================

// Where the fine range exceeds a coarse step, the line's delay at (c, 15)
// lies above that at (c + 1, 0). A left edge in that band passes at the
// first code and fails at the second.
bool edge_in_band(LinkHarness& harness, const CodeState& trims, int lane, int boundary)
{
    Byte& byte = harness.model();
    std::array<Bits, byte_lanes> bursts;
    for (int l = 0; l < byte_lanes; ++l) {
        bursts[l] = harness.lane_prbs(l, burst_bits);
        byte.set_codes(l, {trims.lanes[l].trip_rise, trims.lanes[l].trip_fall, 0});
    }
    byte.set_strobe({boundary, fine_codes - 1});
    bool late_passes = read_passes(byte.read(bursts)[lane], false);
    byte.set_strobe({boundary + 1, 0});
    bool early_fails = !read_passes(byte.read(bursts)[lane], false);
    return late_passes && early_fails;
}

// One lane of the ff byte moved until its left edge lies in a fall-back
// band, checked at the trips it trains
Outcome edge_in_fallback(Bench& bench)
{
    Outcome outcome;
    const int lane = 4;
    LinkSetup setup = bench.setup("ff");
    const Tables& tables = setup.full;

    std::vector<int> boundaries;
    for (int c = 0; c + 1 < coarse_codes; ++c)
        if (tables.strobe_ps(c, fine_codes - 1, false) > tables.strobe_ps(c + 1, 0, false) + 4)
            boundaries.push_back(c);
    if (boundaries.empty()) {
        outcome.fail("the ff line has no fall-back band");
        return outcome;
    }

    // Skew found at the trips of the last training, then trained again
    auto harness = train(setup, outcome);
    int boundary = -1;
    for (int round = 0; round < 3 && harness->training_done(); ++round) {
        CodeState trims = harness->codes();
        if (boundary >= 0 && edge_in_band(*harness, trims, lane, boundary))
            break;
        boundary = -1;
        double base = setup.skew_ps[lane];
        for (int step = 0; step <= 150 && boundary < 0; ++step)
            for (double skew : {base + 2.0 * step, base - 2.0 * step}) {
                if (boundary >= 0 || std::fabs(skew) > 300)
                    continue;
                setup.skew_ps[lane] = skew;
                LinkHarness probe(setup);
                for (int c : boundaries)
                    if (boundary < 0 && edge_in_band(probe, trims, lane, c))
                        boundary = c;
            }
        if (boundary < 0)
            break;
        outcome = Outcome();
        harness = train(setup, outcome);
    }
    if (!expect_trained(*harness, outcome))
        return outcome;
    if (boundary < 0 || !edge_in_band(*harness, harness->codes(), lane, boundary)) {
        outcome.fail("no skew puts the lane's left edge in a fall-back band at its trips");
        return outcome;
    }
    std::printf("  ff_edge_in_fallback_band: lane %d skew %.0f ps, edge between (%d, 15) and (%d, 0), %.1f ps apart\n",
                lane, setup.skew_ps[lane], boundary, boundary + 1,
                tables.strobe_ps(boundary, fine_codes - 1, false) - tables.strobe_ps(boundary + 1, 0, false));

    // The eye scan's first batch must read in rising line delay
    const auto& reads = harness->reads();
    CodeState final_codes = harness->codes();
    int first_deskew = -1;
    for (int i = 0; i < int(reads.size()) && first_deskew < 0; ++i)
        if (reads[i].codes.lanes[0].deskew != 0 && reads[i].codes.lanes[0].trip_rise == final_codes.lanes[0].trip_rise)
            first_deskew = i;
    int first_scan = -1;
    for (int i = first_deskew - 1; i >= 0; --i) {
        bool trimmed = true;
        for (int l = 0; l < byte_lanes; ++l)
            trimmed = trimmed && reads[i].codes.lanes[l].trip_rise == final_codes.lanes[l].trip_rise
                      && reads[i].codes.lanes[l].trip_fall == final_codes.lanes[l].trip_fall
                      && reads[i].codes.lanes[l].deskew == 0;
        if (!trimmed)
            break;
        first_scan = i;
    }
    if (first_deskew < 0 || first_scan < 0) {
        outcome.fail("eye scan reads not found");
        return outcome;
    }
    auto groups = batches(reads, first_scan, first_deskew);
    double last_delay = -1e9;
    for (int i : groups.front()) {
        const StrobeCodes& strobe = reads[i].codes.strobe;
        double delay = tables.strobe_ps(strobe.coarse, strobe.fine, false);
        if (delay <= last_delay) {
            outcome.fail(text("eye scan read %ld at (%ld, %ld) falls back in delay", i - groups.front().front(),
                              strobe.coarse, strobe.fine));
            break;
        }
        last_delay = delay;
    }

    expect_no_violation(*harness, outcome);
    check_alignment(*harness, outcome);
    check_reads(*harness, 4, outcome);
    return outcome;
}


// ============================================================================
// Bench-made tables with skewed lanes
// ============================================================================

constexpr std::array<double, byte_lanes> wide_skews_ps = {0, 40, -30, 150, 20, -60, 90, 10};
constexpr double training_limit_us = 40;

struct SkewedRun {
    double training_us = 0;
    double margin_ui   = 0;
    double smallest_ui = 0;
    int    coarse      = 0;
    int    fine        = 0;
};

// Lanes skewed by up to 150 ps on the tables of one corner: trained,
// aligned, read back word for word, and a margin at 1e-12 from the model
Outcome skewed(const TableSet& set, int latency, SkewedRun& run)
{
    Outcome outcome;
    LinkSetup setup;
    setup.full = set.tables;
    setup.skew_ps = wide_skews_ps;
    setup.latency = latency;
    auto harness = train(setup, outcome);
    run.training_us = (harness->done_cycle - harness->reset_release_cycle) * harness->clock_ps() * 1e-6;
    if (!expect_trained(*harness, outcome))
        return outcome;
    int found = harness->read(address::latency);
    if (found != latency)
        outcome.fail(text("latency found %ld, true %ld", found, latency));
    if (latency == 24 && run.training_us > training_limit_us)
        outcome.fail(text("training took %ld ns", std::lround(run.training_us * 1000)));
    expect_no_violation(*harness, outcome);
    check_alignment(*harness, outcome);

    CodeState codes = harness->codes();
    run.coarse = codes.strobe.coarse;
    run.fine = codes.strobe.fine;
    Byte& byte = harness->model();
    std::array<Bits, byte_lanes> bursts;
    for (int l = 0; l < byte_lanes; ++l) {
        bursts[l] = harness->lane_prbs(l, burst_bits);
        byte.set_codes(l, codes.lanes[l]);
    }
    byte.set_strobe(codes.strobe);
    auto figures = byte.analyse(bursts);
    run.margin_ui = 1;
    run.smallest_ui = 1;
    for (const LaneFigures& lane : figures) {
        run.margin_ui = std::min(run.margin_ui, lane.margin_ui);
        run.smallest_ui = std::min(run.smallest_ui, lane.eye_width_ui);
    }
    if (!(run.margin_ui > 0))
        outcome.fail("no timing margin at 1e-12 on the smallest lane");
    check_reads(*harness, 4, outcome);
    return outcome;
}

}

// ============================================================================
// Main
// ============================================================================

int main(int argc, char** argv)
{
    std::clock_t begin = std::clock();
    Bench bench;
    std::string bench_folder;
    try {
        Options options(argc, argv, {"tables", "bench-tables"});
        bench.folder = options.text("tables", "");
        bench_folder = options.text("bench-tables", bench.folder);
    } catch (const std::exception& error) {
        std::cerr << "logic_bench: " << error.what() << "\n";
        return 2;
    }

    int passed = 0, failed = 0, trim_reported = 0;
    auto report = [&](const std::string& name, const std::function<Outcome()>& run) {
        Outcome outcome;
        try {
            outcome = run();
        } catch (const std::exception& error) {
            outcome.fail(error.what());
        }
        if (outcome.pass) {
            ++passed;
            std::printf("%s: pass\n", name.c_str());
        } else {
            ++failed;
            std::printf("%s: FAIL (%s)\n", name.c_str(), outcome.reason.c_str());
        }
        trim_reported += outcome.trim_fail_reported;
        std::fflush(stdout);
    };

    long cycles_8 = 0, cycles_24 = 0, unused = 0;
    double half_us = 0;
    for (const char* corner : {"tt", "ss", "ff"})
        report(std::string("nominal_") + corner + bench.suffix(corner), [&] { return nominal(bench, corner, 16, unused); });
    std::string tt = bench.suffix("tt");
    report("latency_8" + tt, [&] { return nominal(bench, "tt", 8, cycles_8); });
    report("latency_24" + tt, [&] { return nominal(bench, "tt", 24, cycles_24); });
    report("ringing_beyond_trim_range" + tt, [&] { return ringing_beyond_trim(bench); });
    report("lane_stuck_low" + tt, [&] { return stuck_low(bench); });
    report("gate_held_shut" + tt, [&] { return gate_shut(bench); });
    report("known_eye_edge" + tt, [&] { return known_eye_edge(bench); });
    report("scan_above_second_eye" + tt, [&] { return above_second_eye(bench); });
    report("skew_50ps_across_eye_edge" + tt, [&] { return skew_across_edge(bench); });
    report("lane_150ps_early" + tt, [&] { return lane_early(bench); });
    report("gate_drift_1250ps" + tt, [&] { return gate_drift(bench); });
    report("unequal_windows" + tt, [&] { return unequal_windows(bench); });
    report("ss_200mv" + bench.suffix("ss"), [&] { return low_swing(bench); });
    report("half_speed_and_back" + std::string(bench.tables("tt", true).synthetic ? "_synthetic" : ""),
           [&] { return half_and_back(bench, half_us); });
    report("idle_exit" + tt, [&] { return idle_exit(bench); });
    for (const char* corner : {"tt", "ss", "ff"})
        report(std::string("common_taps_skew_150ps_") + corner + bench.suffix(corner),
               [&] { return common_taps(bench, corner); });
    report("ff_edge_in_fallback_band" + bench.suffix("ff"), [&] { return edge_in_fallback(bench); });

    // Only bench-made tables, from --bench-tables or else --tables
    for (const char* corner : {"tt", "ss", "ff"}) {
        TableSet set = bench_tables(bench_folder, corner);
        for (int latency : {8, 24}) {
            std::string name = std::string("skewed_") + corner + "_latency_" + std::to_string(latency);
            if (set.synthetic) {
                std::printf("%s: not run, no tables in %s/%s\n", name.c_str(), bench_folder.c_str(), corner);
                continue;
            }
            SkewedRun run;
            report(name, [&] {
                Outcome outcome = skewed(set, latency, run);
                std::printf("  %s: %.2f us, crs %d fin %d, margin_ui %.3f, smallest eye %.3f UI\n", name.c_str(),
                            run.training_us, run.coarse, run.fine, run.margin_ui, run.smallest_ui);
                return outcome;
            });
        }
    }

    print_count("training_cycles_latency_8", cycles_8);
    print_count("training_cycles_latency_24", cycles_24);
    print_figure("training_us_latency_24", cycles_24 * 0.01);
    print_figure("training_us_half", half_us);
    print_figure("cpu_s", double(std::clock() - begin) / CLOCKS_PER_SEC);
    print_count("failures", failed);
    print_count("trim_fail_reported", trim_reported);
    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
