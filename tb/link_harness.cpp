// ============================================================================
// link_harness.cpp : Verilated byte logic around the link model
// ============================================================================
#include "link_harness.hpp"

#include "Vabidqs_byte.h"
#include "link_tables.hpp"
#include "prbs.hpp"
#include "verilated.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace {

// ----------------------------------------------------------------------------
// Strobe path and memory
// ----------------------------------------------------------------------------

constexpr double full_clock_ps     = 10000;
constexpr double full_ui_ps        = 625;
constexpr int    static_cycles     = 12;
constexpr int    toggle_cycles     = 72;       // preamble 4, burst 64, postamble 4
constexpr int    frame_edges       = 2 * toggle_cycles;
constexpr double receiver_ps       = 230;      // dqs_rx to the gate latch
constexpr double divider_ps        = 200;      // delayed clk to wclk
constexpr double bias_settle_ps    = 30000;
constexpr double hold_guard_ps     = 100;

unsigned lane_seed(int lane)
{
    return 0x11u + 13u * static_cast<unsigned>(lane);
}

}

bool CodeState::operator==(const CodeState& other) const
{
    for (int l = 0; l < byte_lanes; ++l)
        if (lanes[l].trip_rise != other.lanes[l].trip_rise || lanes[l].trip_fall != other.lanes[l].trip_fall
            || lanes[l].deskew != other.lanes[l].deskew)
            return false;
    return strobe.coarse == other.strobe.coarse && strobe.fine == other.strobe.fine && half == other.half;
}

// ============================================================================
// Construction and stepping
// ============================================================================

LinkHarness::LinkHarness(const LinkSetup& setup) : setup_(setup), top_(std::make_unique<Vabidqs_byte>())
{
    ByteSetup byte_setup;
    byte_setup.ui_ps = full_ui_ps;
    byte_setup.swing_scale = setup_.swing_scale;
    byte_setup.skew_ps = setup_.skew_ps;
    full_ = std::make_unique<Byte>(setup_.full, byte_setup);
    full_->set_strobe_offset(setup_.strobe_offset_ps);
    if (setup_.odd_tables) {
        odd_ = std::make_unique<Byte>(*setup_.odd_tables, byte_setup);
        odd_->set_strobe_offset(setup_.strobe_offset_ps);
    }
    if (setup_.half) {
        byte_setup.ui_ps = 2 * full_ui_ps;
        half_ = std::make_unique<Byte>(*setup_.half, byte_setup);
        half_->set_strobe_offset(setup_.strobe_offset_ps);
    }
    for (int l = 0; l < byte_lanes; ++l)
        prbs_state_[l] = lane_seed(l);

    top_->clk = 0;
    top_->wclk = 0;
    top_->rst_n = 0;
    top_->q = 0;
    top_->reg_we = 0;
    top_->reg_addr = 0;
    top_->reg_wdata = 0;
    top_->eval();
    last_codes_ = codes();
    push(0, Kind::clock);
}

LinkHarness::~LinkHarness()
{
    top_->final();
}

double LinkHarness::clock_ps() const
{
    return clock_half_ ? 2 * full_clock_ps : full_clock_ps;
}

double LinkHarness::ui_ps() const
{
    return clock_half_ ? 2 * full_ui_ps : full_ui_ps;
}

void LinkHarness::push(double time, Kind kind, int read, int edge, unsigned generation)
{
    events_.push({time, order_++, kind, read, edge, generation});
}

void LinkHarness::run_cycles(long count)
{
    long target = cycles_ + count;
    while (cycles_ < target && !events_.empty()) {
        Event event = events_.top();
        events_.pop();
        now_ps_ = event.time;
        handle(event);
    }
}

bool LinkHarness::run_until(const std::function<bool()>& done, long limit)
{
    for (long k = 0; k < limit; ++k) {
        if (done())
            return true;
        run_cycles(1);
    }
    return done();
}

bool LinkHarness::wait_training(long limit)
{
    return run_until([this] { return training_done() || training_failed(); }, limit);
}

void LinkHarness::release_reset()
{
    top_->rst_n = 1;
    top_->eval();
    reset_release_cycle = cycles_;
    // The register block leaves reset two clock edges later, through the
    // logic's own synchroniser, and would drop a write before that.
    run_cycles(2);
}

void LinkHarness::write(std::uint8_t address, std::uint16_t data)
{
    pending_write_ = true;
    pending_address_ = address;
    pending_data_ = data;
    run_cycles(2);
}

void LinkHarness::write_line(const Tables& tables, bool half)
{
    std::array<int, 4> weights = coarse_weights(tables);
    write(address::fine_per_coarse, static_cast<std::uint16_t>(weights[0]));
    for (int bit = 1; bit < 4; ++bit)
        write(static_cast<std::uint8_t>(address::coarse_weight + bit - 1), static_cast<std::uint16_t>(weights[bit]));
    int ratio = deskew_per_fine(tables);
    write(address::deskew_per_fine, static_cast<std::uint16_t>(half ? (ratio + 1) / 2 : ratio));
}

std::uint16_t LinkHarness::read(std::uint8_t address)
{
    top_->reg_addr = address;
    top_->eval();
    return top_->reg_rdata;
}

// ============================================================================
// Logic outputs
// ============================================================================

CodeState LinkHarness::codes() const
{
    CodeState state;
    for (int l = 0; l < byte_lanes; ++l) {
        state.lanes[l].trip_rise = static_cast<int>((top_->tr >> (6 * l)) & 0x3f);
        state.lanes[l].trip_fall = static_cast<int>((top_->tf >> (6 * l)) & 0x3f);
        state.lanes[l].deskew = static_cast<int>((top_->dsk >> (5 * l)) & 0x1f);
    }
    state.strobe = {top_->crs, top_->fin};
    state.half = top_->half;
    return state;
}

int LinkHarness::slip(int lane) const
{
    top_->reg_addr = static_cast<std::uint8_t>(address::deskew + lane);
    top_->eval();
    return (top_->reg_rdata >> 8) & 0xf;
}

bool LinkHarness::training_done() const
{
    return top_->train_done;
}

bool LinkHarness::training_failed() const
{
    return top_->train_fail;
}

Byte& LinkHarness::model(bool half)
{
    if (!half)
        return *full_;
    if (!half_)
        throw std::runtime_error("no half-speed tables");
    return *half_;
}

const Tables& LinkHarness::tables(bool half) const
{
    return half ? *setup_.half : setup_.full;
}

Bits LinkHarness::lane_prbs(int lane, std::size_t count) const
{
    Bits bits;
    for (int bit : prbs7_bits(lane_seed(lane), count))
        bits.push_back(static_cast<std::uint8_t>(bit));
    return bits;
}

// ============================================================================
// Events
// ============================================================================

void LinkHarness::handle(const Event& event)
{
    switch (event.kind) {
    case Kind::clock:
        clock_edge();
        break;
    case Kind::burst:
        model_burst(event.read);
        break;
    case Kind::pulse:
        strobe_pulse(event);
        break;
    case Kind::divider_edge:
        divider_edge(event);
        break;
    case Kind::word_rise:
        word_rise(event);
        break;
    case Kind::word_fall:
        if (event.generation == generation_ && top_->wclk) {
            top_->wclk = 0;
            top_->eval();
        }
        break;
    case Kind::divider_reset:
        ++generation_;
        divider_count_ = 0;
        passed_.clear();
        if (top_->wclk) {
            top_->wclk = 0;
            top_->eval();
        }
        break;
    }
}

void LinkHarness::clock_edge()
{
    bool rising = !top_->clk;
    if (rising && pending_write_) {
        top_->reg_we = 1;
        top_->reg_addr = pending_address_;
        top_->reg_wdata = pending_data_;
    }
    if (!rising)
        top_->reg_we = 0;
    bool gate_before = top_->gate_en;
    bool en_before = top_->en;
    bool done_before = top_->train_done;

    top_->clk = rising;
    top_->eval();

    if (rising) {
        ++cycles_;
        if (top_->reg_we)
            pending_write_ = false;
        if (top_->rd_valid)
            record_word();
        if (top_->read_req)
            request_read();
        if (!en_before && top_->en) {
            en_rise_cycle = cycles_;
            en_rise_ps_ = now_ps_;
        }
        if (!top_->en)
            en_rise_ps_ = -1;
        if (!done_before && top_->train_done)
            done_cycle = cycles_;
        check_codes();
        clock_half_ = top_->half;
    }

    if (!gate_before && top_->gate_en)
        gate_rise_ps_ = now_ps_;

    // dqs_div takes its reset through the delay line, behind the last pulses.
    if (gate_before && !top_->gate_en) {
        const Tables& active = tables(clock_half_);
        double line = active.strobe_ps(top_->crs, top_->fin, false) - std::min(receiver_ps, active.strobe_ps(0, 0, false));
        push(now_ps_ + std::max(0.0, line), Kind::divider_reset);
    }

    push(now_ps_ + clock_ps() / 2, Kind::clock);
}

void LinkHarness::record_word()
{
    DeliveredWord word;
    word.cycle = cycles_;
    for (int l = 0; l < byte_lanes; ++l)
        word.lanes[l] = static_cast<std::uint16_t>(top_->rd_data[l / 2] >> (16 * (l % 2)));
    delivered_.push_back(word);
}

void LinkHarness::check_codes()
{
    CodeState now = codes();
    if (now == last_codes_)
        return;
    last_codes_ = now;
    for (const ReadRecord& record : reads_)
        if (record.modelled && now_ps_ <= record.window_end_ps)
            ++code_violations;
}

bool LinkHarness::bias_ready(double time) const
{
    return top_->en && en_rise_ps_ >= 0 && time - en_rise_ps_ >= bias_settle_ps;
}

// ============================================================================
// Memory
// ============================================================================

void LinkHarness::request_read()
{
    ReadRecord record;
    record.request_cycle = cycles_;
    record.half = clock_half_;
    record.sampled_ps = now_ps_ + clock_ps();
    double ui = ui_ps();
    record.first_edge_ps = record.sampled_ps + setup_.latency * clock_ps() + setup_.memory_output_ps + drift_ps_
                           + static_cycles * 2 * ui;

    for (int l = 0; l < byte_lanes; ++l) {
        Bits& bits = record.bursts[l];
        for (int b = 0; b < 16; ++b)
            bits.push_back(static_cast<std::uint8_t>((marker_word >> b) & 1));
        Prbs7 generator(prbs_state_[l]);
        while (bits.size() < burst_bits)
            bits.push_back(static_cast<std::uint8_t>(generator.next()));
        prbs_state_[l] = generator.state();
        for (int w = 0; w < burst_words; ++w) {
            std::uint16_t value = 0;
            for (int b = 0; b < 16; ++b)
                value = static_cast<std::uint16_t>(value | bits[16 * w + b] << b);
            record.sent[l][w] = value;
        }
        // The toggling postamble is read as one more low byte.
        bits.resize(burst_bits + 8, 0);
    }

    reads_.push_back(record);
    int index = static_cast<int>(reads_.size()) - 1;
    double arrival = model(record.half).channel().arrival_ps();
    push(record.first_edge_ps + arrival - ui, Kind::burst, index);
}

double LinkHarness::delayed_edge_ps(const ReadRecord& record, int edge) const
{
    const Byte& byte = record.half ? *half_ : *full_;
    const Tables& active = tables(record.half);
    double ui = record.half ? 2 * full_ui_ps : full_ui_ps;
    return record.first_edge_ps + edge * ui + byte.channel().arrival_ps() + setup_.strobe_offset_ps
           + active.strobe_ps(record.codes.strobe.coarse, record.codes.strobe.fine, edge % 2 != 0);
}

void LinkHarness::model_burst(int index)
{
    ReadRecord& record = reads_[index];
    record.codes = codes();
    Byte& byte = model(record.half);
    double ui = record.half ? 2 * full_ui_ps : full_ui_ps;

    // A code pair with no hysteresis leaves the comparator toggling, and the
    // lane is read as zeros.
    std::array<bool, byte_lanes> refused{};
    for (int l = 0; l < byte_lanes; ++l) {
        try {
            byte.set_codes(l, record.codes.lanes[l]);
        } catch (const std::out_of_range&) {
            refused[l] = true;
            byte.set_codes(l, {32, 32, record.codes.lanes[l].deskew});
        }
    }
    byte.set_strobe(record.codes.strobe);
    record.delivered = byte.read(record.bursts);

    if (odd_ && !record.half && setup_.odd_lane >= 0) {
        for (int l = 0; l < byte_lanes; ++l)
            odd_->set_codes(l, byte.lane(l).codes());
        odd_->set_strobe(record.codes.strobe);
        record.delivered[setup_.odd_lane] = odd_->read(record.bursts)[setup_.odd_lane];
    }
    for (int l = 0; l < byte_lanes; ++l)
        if (refused[l] || l == setup_.stuck_low_lane)
            std::fill(record.delivered[l].words.begin(), record.delivered[l].words.end(), 0);

    record.window_end_ps = delayed_edge_ps(record, frame_edges - 1) + hold_guard_ps;
    record.modelled = true;

    const Tables& active = tables(record.half);
    double gate_point = byte.channel().arrival_ps() + setup_.strobe_offset_ps
                        + std::min(receiver_ps, active.strobe_ps(0, 0, false));
    for (int edge = 0; edge < frame_edges; edge += 2)
        push(record.first_edge_ps + edge * ui + gate_point, Kind::pulse, index, edge);
}

// ============================================================================
// Strobe path
// ============================================================================

// The gate latches gate_en while the strobe is low, so a pulse passes whole
// when gate_en is high at its rising edge. dqs_rx is off until the bias has
// settled.
void LinkHarness::strobe_pulse(const Event& event)
{
    ReadRecord& record = reads_[event.read];
    double cycle = 2 * (record.half ? 2 * full_ui_ps : full_ui_ps);
    if (event.edge == 0)
        record.gate_lead = top_->gate_en ? (now_ps_ - gate_rise_ps_) / cycle : -1;
    if (setup_.gate_shut || !top_->gate_en || !bias_ready(now_ps_))
        return;
    if (record.first_pulse < 0)
        record.first_pulse = event.edge / 2;
    ++record.pulses;
    passed_.push_back({event.read, event.edge});
    push(delayed_edge_ps(record, event.edge), Kind::divider_edge, event.read, event.edge, generation_);
}

// dqs_div makes its first wclk rise at the fifth delayed rising edge, then
// every fourth, and falls two edges after each rise.
void LinkHarness::divider_edge(const Event& event)
{
    if (event.generation != generation_)
        return;
    int count = ++divider_count_;
    if (count >= 5 && (count - 5) % 4 == 0)
        push(now_ps_ + divider_ps, Kind::word_rise, 0, (count - 5) / 4, generation_);
    if (count >= 7 && (count - 7) % 4 == 0)
        push(now_ps_ + divider_ps, Kind::word_fall, 0, 0, generation_);
}

void LinkHarness::word_rise(const Event& event)
{
    if (event.generation != generation_)
        return;
    top_->q = word_bits(event.edge);
    top_->wclk = 1;
    top_->eval();
}

std::uint64_t LinkHarness::word_bits(int word) const
{
    std::uint64_t value = 0;
    for (int b = 0; b < 8; ++b) {
        std::size_t sample = static_cast<std::size_t>(8 * word + b);
        if (sample / 2 >= passed_.size())
            continue;
        auto [index, edge] = passed_[sample / 2];
        int frame_sample = edge + static_cast<int>(sample % 2);
        const ReadRecord& record = reads_[index];
        for (int l = 0; l < byte_lanes; ++l) {
            const auto& words = record.delivered[l].words;
            std::size_t at = static_cast<std::size_t>(frame_sample / 8);
            if (at >= words.size())
                continue;
            std::uint64_t bit = (words[at] >> (frame_sample % 8)) & 1u;
            value |= bit << (8 * l + b);
        }
    }
    return value;
}

// ============================================================================
// Model checks
// ============================================================================

bool read_passes(const LaneRead& read, bool full_check)
{
    // Word bit i is sample 8 + i at the reset slip.
    auto bit = [&](int i) {
        int sample = 8 + i;
        std::size_t at = static_cast<std::size_t>(sample / 8);
        return at < read.words.size() ? (read.words[at] >> (sample % 8)) & 1 : 0;
    };
    int transitions = 0;
    for (int i = 1; i < burst_bits; ++i)
        transitions += bit(i) != bit(i - 1);
    if (transitions < 48)
        return false;

    int seed = full_check ? 16 : 24;
    int last = full_check ? 127 : 119;
    std::vector<int> expected(burst_bits, 0);
    for (int i = seed; i < seed + 7; ++i)
        expected[i] = bit(i);
    for (int i = seed + 7; i <= last; ++i) {
        expected[i] = expected[i - 7] ^ expected[i - 6];
        if (expected[i] != bit(i))
            return false;
    }
    if (full_check)
        for (int i = 0; i < 16; ++i)
            if (bit(i) != ((marker_word >> i) & 1))
                return false;
    return true;
}

int slip_from_delay(Lane& lane, const Bits& burst, const Bits& neighbour_a, const Bits& neighbour_b,
                    const Strobe& strobe, double ui_ps, double arrival_ps)
{
    Frame frame = lane.frame(burst, neighbour_a, neighbour_b);
    int slots = static_cast<int>(burst.size()) + postamble_bits;
    std::vector<Edge> edges = lane.sampler_input(lane.crossings(frame, slots));

    std::vector<int> transitions;
    for (std::size_t n = preamble_bits; n <= preamble_bits + burst.size(); ++n)
        if (frame.victim[n] != frame.victim[n - 1])
            transitions.push_back(static_cast<int>(n));
    if (edges.size() != transitions.size() || edges.empty())
        return -99;

    double delay = 0;
    for (std::size_t k = 0; k < edges.size(); ++k)
        delay += edges[k].time_ps - (transitions[k] * ui_ps + arrival_ps);
    delay /= static_cast<double>(edges.size());

    double lag = lane.sample_time(0, strobe) - arrival_ps - delay;
    return static_cast<int>(std::floor(lag / ui_ps));
}
