// ============================================================================
// byte_bench.cpp : sequencer bench around behavioural lanes and memory
// ============================================================================
#include "Vabidqs_byte.h"
#include "verilated.h"

#include <cmath>
#include <cstdint>
#include <cstdio>
#include <functional>
#include <memory>
#include <queue>
#include <random>
#include <string>
#include <vector>

namespace {

// ----------------------------------------------------------------------------
// Link constants, full rate
// ----------------------------------------------------------------------------

constexpr int    kLanes          = 8;
constexpr double kClockPs        = 10000.0;
constexpr double kStrobePs       = 1250.0;
constexpr double kUiPs           = 625.0;
constexpr double kFlightPs       = 1300.0;    // memory clock to pad
constexpr double kStrobeRxPs     = 300.0;     // dqs_rx and dqs_gate
constexpr double kDividerPs      = 220.0;     // dqs_div clock to wclk
constexpr double kDelayBasePs    = 150.0;     // dqs_delay at code 0
constexpr double kCoarseStepPs   = 100.0;
constexpr double kFineStepPs     = 8.7;       // 11.5 fine steps a coarse step
constexpr double kDqPathPs       = 450.0;     // dq_rx plus dq_deskew at code 0
constexpr double kDeskewStepPs   = 6.5;
constexpr int    kFrameBits      = 144;       // toggling preamble, burst, postamble
constexpr int    kToggleCycles   = 72;
constexpr int    kStaticCycles   = 12;
constexpr uint16_t kMarker       = 0x11ED;

constexpr uint8_t kAddrControl   = 0x00;
constexpr uint8_t kAddrMode      = 0x01;
constexpr uint8_t kAddrStatus    = 0x02;
constexpr uint8_t kAddrLaneFail  = 0x03;
constexpr uint8_t kAddrTrimFail  = 0x04;
constexpr uint8_t kAddrLatency   = 0x08;
constexpr uint8_t kAddrCycles    = 0x09;
constexpr uint8_t kAddrFineSteps = 0x07;
constexpr uint8_t kAddrWeight1   = 0x0C;    // COARSE_WEIGHT1 to 3 follow

constexpr int kFailGate    = 0;
constexpr int kFailTrim    = 2;

// ----------------------------------------------------------------------------
// Behavioural lane and memory
// ----------------------------------------------------------------------------

struct Lane {
    double skew_ps   = 0.0;     // later DQ is positive
    double eye_open  = 100.0;   // clean sampling phase inside the UI, ps
    double eye_close = 530.0;
    int    rise_low  = 10;      // passing trip codes of each side
    int    rise_high = 45;
    int    fall_low  = 18;
    int    fall_high = 48;
    bool   stuck_low = false;
    unsigned seed    = 1;
};

struct Setup {
    std::string       name;
    int               latency   = 16;
    bool              gate_shut = false;
    std::vector<Lane> lanes     = std::vector<Lane>(kLanes);
};

class Prbs7 {
public:
    explicit Prbs7(unsigned seed) : state_(seed & 0x7f) {}
    int next()
    {
        unsigned feedback = ((state_ >> 6) ^ (state_ >> 5)) & 1u;
        state_ = ((state_ << 1) | feedback) & 0x7fu;
        return static_cast<int>(feedback);
    }

private:
    unsigned state_;
};

struct Frame {
    double first_toggle_ps = 0.0;
    std::vector<std::vector<int>> bits;     // lane, frame bit
};

// ----------------------------------------------------------------------------
// Bench
// ----------------------------------------------------------------------------

enum class EventKind { ClockEdge, PadRise, DividerEdge, WordRise, WordFall };

struct Event {
    double    time;
    long      order;
    EventKind kind;
    int       frame;
    int       cycle;
    unsigned  generation;
    uint64_t  word;
    bool operator>(const Event& other) const
    {
        return time != other.time ? time > other.time : order > other.order;
    }
};

class Bench {
public:
    explicit Bench(const Setup& setup)
        : setup_(setup), random_(12345), top_(std::make_unique<Vabidqs_byte>())
    {
        for (const auto& lane : setup_.lanes) prbs_.emplace_back(lane.seed);
        top_->clk = 0;
        top_->wclk = 0;
        top_->rst_n = 0;
        top_->q = 0;
        top_->reg_we = 0;
        top_->reg_addr = 0;
        top_->reg_wdata = 0;
        top_->eval();
        push({0.0, 0, EventKind::ClockEdge, 0, 0, 0, 0});
    }

    // Run until the given number of logic cycles has passed
    void run_cycles(long count, const std::function<void()>& each_cycle = nullptr)
    {
        long target = cycles_ + count;
        while (cycles_ < target && !events_.empty()) {
            Event event = events_.top();
            events_.pop();
            now_ = event.time;
            handle(event);
            if (event.kind == EventKind::ClockEdge && top_->clk && each_cycle) each_cycle();
        }
    }

    // Two edges for the logic's reset synchroniser, which would drop a
    // register write before them
    void release_reset() { top_->rst_n = 1; top_->eval(); run_cycles(2); }

    // Register access, written on the next rising edge
    void write(uint8_t address, uint16_t data)
    {
        pending_write_ = true;
        pending_address_ = address;
        pending_data_ = data;
        run_cycles(2);
    }

    uint16_t read(uint8_t address)
    {
        top_->reg_addr = address;
        top_->eval();
        return top_->reg_rdata;
    }

    bool wait_training(long limit)
    {
        for (long i = 0; i < limit; i += 10) {
            run_cycles(10);
            if (top_->train_done || top_->train_fail) return true;
        }
        return false;
    }

    Vabidqs_byte& top() { return *top_; }
    long cycles() const { return cycles_; }

    double strobe_delay_ps() const
    {
        return kDelayBasePs + top_->crs * kCoarseStepPs + top_->fin * kFineStepPs;
    }

    // Sampling phase of a lane inside the UI and the whole UIs of lag
    double lag_ps(int lane) const
    {
        int code = static_cast<int>((top_->dsk >> (5 * lane)) & 0x1f);
        return kStrobeRxPs + strobe_delay_ps()
               - (kDqPathPs + setup_.lanes[lane].skew_ps + code * kDeskewStepPs);
    }

    int trip(bool rising, int lane) const
    {
        uint64_t bus = rising ? top_->tr : top_->tf;
        return static_cast<int>((bus >> (6 * lane)) & 0x3f);
    }

    int deskew(int lane) const { return static_cast<int>((top_->dsk >> (5 * lane)) & 0x1f); }

    // Words captured on rd_data, with the read they belong to
    std::vector<std::vector<uint16_t>> captured;
    std::vector<std::vector<uint16_t>> sent;
    long last_request_cycle = -1;
    long en_rise_cycle = -1;

private:
    void push(Event event)
    {
        event.order = order_++;
        events_.push(event);
    }

    void handle(const Event& event)
    {
        switch (event.kind) {
        case EventKind::ClockEdge:   clock_edge(); break;
        case EventKind::PadRise:     pad_rise(event); break;
        case EventKind::DividerEdge: divider_edge(event); break;
        case EventKind::WordRise:
            if (event.generation == generation_) {
                top_->q = event.word;
                top_->wclk = 1;
                top_->eval();
            }
            break;
        case EventKind::WordFall:
            if (event.generation == generation_ && top_->wclk) {
                top_->wclk = 0;
                top_->eval();
            }
            break;
        }
    }

    void clock_edge()
    {
        bool rising = !top_->clk;
        if (rising && pending_write_) {
            top_->reg_we = 1;
            top_->reg_addr = pending_address_;
            top_->reg_wdata = pending_data_;
        }
        bool en_before = top_->en;
        if (!rising) top_->reg_we = 0;
        top_->clk = rising;
        top_->eval();
        if (rising) {
            ++cycles_;
            if (top_->reg_we) pending_write_ = false;
            if (top_->rd_valid) record_word();
                if (top_->read_req) schedule_frame();
            if (!en_before && top_->en) en_rise_cycle = cycles_;
        }
        if (top_->div_rst) {
            divider_count_ = 0;
            passed_.clear();
            ++generation_;
            if (top_->wclk) {
                top_->wclk = 0;
                top_->eval();
            }
        }
        push({now_ + kClockPs / 2, 0, EventKind::ClockEdge, 0, 0, 0, 0});
    }

    void schedule_frame()
    {
        last_request_cycle = cycles_;
        Frame frame;
        double sampled_edge = now_ + kClockPs;
        frame.first_toggle_ps = sampled_edge + setup_.latency * kClockPs + kFlightPs
                                + kStaticCycles * kStrobePs;
        std::vector<uint16_t> words(8 * kLanes);
        for (int l = 0; l < kLanes; ++l) {
            std::vector<int> bits(kFrameBits, 0);
            for (int b = 0; b < 16; ++b) bits[8 + b] = (kMarker >> b) & 1;
            for (int b = 16; b < 128; ++b) bits[8 + b] = prbs_[l].next();
            for (int w = 0; w < 8; ++w) {
                uint16_t value = 0;
                for (int b = 0; b < 16; ++b) value |= bits[8 + 16 * w + b] << b;
                words[8 * l + w] = value;
            }
            frame.bits.push_back(bits);
        }
        sent.push_back(words);
        frames_.push_back(frame);
        int index = static_cast<int>(frames_.size()) - 1;
        for (int r = 0; r < kToggleCycles; ++r)
            push({frame.first_toggle_ps + r * kStrobePs + kStrobeRxPs, 0, EventKind::PadRise,
                  index, r, 0, 0});
    }

    void pad_rise(const Event& event)
    {
        if (setup_.gate_shut || !top_->gate_en) return;
        push({now_ + strobe_delay_ps(), 0, EventKind::DividerEdge, event.frame, event.cycle,
              generation_, 0});
    }

    void divider_edge(const Event& event)
    {
        if (event.generation != generation_ || top_->div_rst) return;
        ++divider_count_;
        passed_.push_back({event.frame, event.cycle});
        int count = divider_count_;
        if (count >= 5 && (count - 5) % 4 == 0) {
            int word = (count - 5) / 4;
            push({now_ + kDividerPs, 0, EventKind::WordRise, 0, 0, generation_, sample_word(word)});
        }
        if (count >= 7 && (count - 7) % 4 == 0)
            push({now_ + kDividerPs, 0, EventKind::WordFall, 0, 0, generation_, 0});
    }

    // Eight samples of every lane from the four strobe cycles before the load
    uint64_t sample_word(int word)
    {
        uint64_t value = 0;
        for (int l = 0; l < kLanes; ++l) {
            for (int b = 0; b < 8; ++b) {
                int sample = 8 * word + b;
                const auto& edge = passed_[sample / 2];
                int pad_edge = 2 * edge.second + (sample % 2);
                value |= static_cast<uint64_t>(lane_bit(l, edge.first, pad_edge)) << (8 * l + b);
            }
        }
        return value;
    }

    int lane_bit(int lane, int frame, int pad_edge)
    {
        const Lane& model = setup_.lanes[lane];
        if (model.stuck_low || !top_->en) return 0;
        int rise = trip(true, lane);
        int fall = trip(false, lane);
        if (rise > model.rise_high) return 0;
        if (fall > model.fall_high) return 1;

        double lag = lag_ps(lane);
        double whole = std::floor(lag / kUiPs);
        double phase = lag - whole * kUiPs;
        int index = pad_edge + static_cast<int>(whole);
        int bit = (index >= 0 && index < kFrameBits) ? frames_[frame].bits[lane][index] : 0;

        if (phase <= model.eye_open || phase >= model.eye_close) bit = random_() & 1;
        if ((rise < model.rise_low || fall < model.fall_low) && random_() % 16 == 0) bit ^= 1;
        return bit;
    }

    void record_word()
    {
        std::vector<uint16_t> words(kLanes);
        for (int l = 0; l < kLanes; ++l)
            words[l] = static_cast<uint16_t>(top_->rd_data[l / 2] >> (16 * (l % 2)));
        captured.push_back(words);
    }

    Setup setup_;
    std::mt19937 random_;
    std::unique_ptr<Vabidqs_byte> top_;
    std::priority_queue<Event, std::vector<Event>, std::greater<Event>> events_;
    std::vector<Prbs7> prbs_;
    std::vector<Frame> frames_;
    std::vector<std::pair<int, int>> passed_;
    double now_ = 0.0;
    long order_ = 0;
    long cycles_ = 0;
    int divider_count_ = 0;
    unsigned generation_ = 1;
    bool pending_write_ = false;
    uint8_t pending_address_ = 0;
    uint16_t pending_data_ = 0;
};

// ----------------------------------------------------------------------------
// Checks
// ----------------------------------------------------------------------------

struct Outcome {
    bool        pass = true;
    std::string reason;
    bool        trim_fail_reported = false;

    void fail(const std::string& why)
    {
        if (pass) reason = why;
        pass = false;
    }
};

std::unique_ptr<Bench> train(const Setup& setup, bool& finished)
{
    auto bench = std::make_unique<Bench>(setup);
    bench->run_cycles(4);
    bench->release_reset();

    // Stand-in line on the fine scale: 11.5, 23, 46 and 92 fine steps
    bench->write(kAddrFineSteps, 11);
    bench->write(kAddrWeight1, 23);
    bench->write(kAddrWeight1 + 1, 46);
    bench->write(kAddrWeight1 + 2, 92);
    finished = bench->wait_training(20000);
    return bench;
}

// Every lane must sit well inside its eye with the trained codes
void check_centring(Bench& bench, const Setup& setup, Outcome& outcome)
{
    for (int l = 0; l < kLanes; ++l) {
        const Lane& lane = setup.lanes[l];
        double lag = bench.lag_ps(l);
        double phase = lag - std::floor(lag / kUiPs) * kUiPs;
        double centre = 0.5 * (lane.eye_open + lane.eye_close);
        double half_width = 0.5 * (lane.eye_close - lane.eye_open);
        if (std::fabs(phase - centre) > 0.35 * half_width) {
            char text[128];
            std::snprintf(text, sizeof text, "lane %d samples %.0f ps from its eye centre", l,
                          phase - centre);
            outcome.fail(text);
        }
    }
}

// Both trips the same distance below the tops of their windows
void check_trim_rule(Bench& bench, const Setup& setup, Outcome& outcome)
{
    for (int l = 0; l < kLanes; ++l) {
        const Lane& lane = setup.lanes[l];
        int rise_width = lane.rise_high - lane.rise_low;
        int fall_width = lane.fall_high - lane.fall_low;
        int width = std::min(rise_width, fall_width);
        int margin = bench.read(0x06);   // TRIM_MARGIN as the logic holds it
        int distance = width - ((width * margin + 32) >> 6);
        int rise = bench.trip(true, l);
        int fall = bench.trip(false, l);
        if (rise != lane.rise_high - distance || fall != lane.fall_high - distance) {
            char text[128];
            std::snprintf(text, sizeof text, "lane %d trips %d/%d, expected %d/%d", l, rise, fall,
                          lane.rise_high - distance, lane.fall_high - distance);
            outcome.fail(text);
        }
    }
}

// One read after training, compared word for word with what was sent
void check_read(Bench& bench, Outcome& outcome)
{
    bench.captured.clear();
    size_t sent_before = bench.sent.size();
    bench.write(kAddrControl, 0x2);
    bench.run_cycles(60);
    if (bench.sent.size() != sent_before + 1) {
        outcome.fail("no read requested");
        return;
    }
    if (bench.captured.size() != 8) {
        outcome.fail("read delivered " + std::to_string(bench.captured.size()) + " words");
        return;
    }
    const auto& words = bench.sent.back();
    for (int w = 0; w < 8; ++w)
        for (int l = 0; l < kLanes; ++l)
            if (bench.captured[w][l] != words[8 * l + w]) {
                outcome.fail("lane " + std::to_string(l) + " word " + std::to_string(w)
                             + " differs");
                return;
            }
}

Outcome nominal(const Setup& setup, long& training_cycles)
{
    Outcome outcome;
    bool finished = false;
    auto bench = train(setup, finished);
    training_cycles = bench->read(kAddrCycles);
    if (!finished) { outcome.fail("training never ended"); return outcome; }
    if (!bench->top().train_done) {
        char text[96];
        std::snprintf(text, sizeof text, "training failed, status 0x%04x lanes 0x%02x",
                      bench->read(kAddrStatus), bench->read(kAddrLaneFail));
        outcome.fail(text);
        return outcome;
    }
    int latency = bench->read(kAddrLatency);
    if (latency != setup.latency)
        outcome.fail("latency found " + std::to_string(latency));
    check_trim_rule(*bench, setup, outcome);
    check_centring(*bench, setup, outcome);
    check_read(*bench, outcome);
    return outcome;
}

Outcome expect_failure(const Setup& setup, int flag, int lane)
{
    Outcome outcome;
    bool finished = false;
    auto bench = train(setup, finished);
    if (!finished) { outcome.fail("training never ended"); return outcome; }
    uint16_t status = bench->read(kAddrStatus);
    uint16_t trim = bench->read(kAddrTrimFail);
    uint16_t lanes = bench->read(kAddrLaneFail);
    outcome.trim_fail_reported = ((status >> (4 + kFailTrim)) & 1) && trim != 0;
    if (!bench->top().train_fail) { outcome.fail("training passed"); return outcome; }
    if (!((status >> (4 + flag)) & 1)) {
        char text[64];
        std::snprintf(text, sizeof text, "status 0x%04x", status);
        outcome.fail(text);
    }
    if (lane >= 0 && !((lanes >> lane) & 1)) outcome.fail("lane not flagged");
    if (flag == kFailTrim && !((trim >> lane) & 1)) outcome.fail("rising side not flagged");
    return outcome;
}

Outcome idle_exit(const Setup& setup)
{
    Outcome outcome;
    bool finished = false;
    auto bench = train(setup, finished);
    if (!finished || !bench->top().train_done) { outcome.fail("training failed"); return outcome; }
    uint64_t trips = bench->top().tr;
    uint64_t deskews = bench->top().dsk;
    bench->write(kAddrMode, 0x2);
    bench->run_cycles(20);
    if (bench->top().en || bench->top().gate_en || !bench->top().div_rst)
        outcome.fail("idle left the bias or the gate on");
    bench->captured.clear();
    bench->en_rise_cycle = -1;
    bench->write(kAddrMode, 0x0);
    bench->run_cycles(60);
    long lead = bench->en_rise_cycle - bench->last_request_cycle;
    if (lead != setup.latency - 5)
        outcome.fail("en rose " + std::to_string(lead) + " cycles after the request");
    if (bench->top().tr != trips || bench->top().dsk != deskews) outcome.fail("codes changed");
    if (bench->captured.size() != 8) outcome.fail("exit read delivered "
                                                  + std::to_string(bench->captured.size())
                                                  + " words");
    return outcome;
}

}  // namespace

// ----------------------------------------------------------------------------
// Cases
// ----------------------------------------------------------------------------

int main(int argc, char** argv)
{
    Verilated::commandArgs(argc, argv);

    Setup base;
    const double eye_opens[kLanes]  = {100, 110, 95, 105, 100, 120, 90, 100};
    const double eye_closes[kLanes] = {530, 520, 540, 525, 510, 535, 530, 545};
    const int rise_lows[kLanes]  = {4, 6, 5, 8, 3, 7, 6, 5};
    const int fall_lows[kLanes]  = {10, 12, 9, 14, 11, 10, 13, 12};
    for (int l = 0; l < kLanes; ++l) {
        base.lanes[l].eye_open = eye_opens[l];
        base.lanes[l].eye_close = eye_closes[l];
        base.lanes[l].rise_low = rise_lows[l];
        base.lanes[l].rise_high = 44 + l % 3;
        base.lanes[l].fall_low = fall_lows[l];
        base.lanes[l].fall_high = 46 - l % 2;
        base.lanes[l].seed = 0x11 + 13 * l;
        base.lanes[l].skew_ps = 12.0 * (l % 3) - 10.0;
    }

    int passed = 0;
    int failed = 0;
    int trim_reported = 0;
    auto report = [&](const std::string& name, const Outcome& outcome) {
        if (outcome.pass) {
            ++passed;
            std::printf("%s: pass\n", name.c_str());
        } else {
            ++failed;
            std::printf("%s: FAIL (%s)\n", name.c_str(), outcome.reason.c_str());
        }
        if (outcome.trim_fail_reported) ++trim_reported;
        std::fflush(stdout);
    };

    long cycles_8 = 0;
    long cycles_24 = 0;

    Setup latency_8 = base;
    latency_8.latency = 8;
    report("nominal_latency_8", nominal(latency_8, cycles_8));

    Setup latency_24 = base;
    latency_24.latency = 24;
    Outcome outcome_24 = nominal(latency_24, cycles_24);
    if (outcome_24.pass && cycles_24 > 4000)
        outcome_24.fail("training took " + std::to_string(cycles_24) + " cycles");
    report("nominal_latency_24", outcome_24);

    Setup stuck = base;
    stuck.lanes[3].stuck_low = true;
    report("lane_stuck_low", expect_failure(stuck, kFailTrim, 3));

    Setup shut = base;
    shut.gate_shut = true;
    report("gate_held_shut", expect_failure(shut, kFailGate, -1));

    Setup ringing = base;
    ringing.lanes[2].rise_low = 66;
    ringing.lanes[2].rise_high = 70;
    report("ringing_beyond_trim_range", expect_failure(ringing, kFailTrim, 2));

    Setup straddle = base;
    for (int l = 0; l < kLanes; ++l) straddle.lanes[l].skew_ps = (l % 2) ? 50.0 : 0.0;
    long unused = 0;
    report("skew_50ps_across_eye_edge", nominal(straddle, unused));

    Setup early = base;
    early.lanes[5].skew_ps = -150.0;
    Outcome outcome_early = nominal(early, unused);
    report("lane_150ps_early", outcome_early);

    // Falling windows above the default scan code, so the coarse scan must
    // retry at an eighth and then at three eighths of the range
    Setup retry = base;
    for (int l = 0; l < kLanes; ++l) retry.lanes[l].fall_low = 17 + l % 4;
    report("scan_code_retry", nominal(retry, unused));

    Setup idle = base;
    idle.latency = 16;
    report("idle_exit_latency_16", idle_exit(idle));

    std::printf("training_cycles_latency_8 = %ld\n", cycles_8);
    std::printf("training_cycles_latency_24 = %ld\n", cycles_24);
    std::printf("training_us_latency_24 = %.2f\n", cycles_24 / 100.0);
    std::printf("failures = %d\n", failed);
    std::printf("trim_fail_reported = %d\n", trim_reported);
    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
