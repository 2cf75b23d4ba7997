// ============================================================================
// link_harness.hpp : Verilated byte logic around the link model
// ============================================================================
#pragma once

#include "byte.hpp"
#include "tables.hpp"

#include <array>
#include <cstdint>
#include <functional>
#include <memory>
#include <optional>
#include <queue>
#include <vector>

class Vabidqs_byte;

// ----------------------------------------------------------------------------
// Register map
// ----------------------------------------------------------------------------

namespace address {
constexpr std::uint8_t control         = 0x00;
constexpr std::uint8_t mode            = 0x01;
constexpr std::uint8_t status          = 0x02;
constexpr std::uint8_t lane_fail       = 0x03;
constexpr std::uint8_t trim_fail       = 0x04;
constexpr std::uint8_t scan_code       = 0x05;
constexpr std::uint8_t trim_margin     = 0x06;
constexpr std::uint8_t fine_per_coarse = 0x07;
constexpr std::uint8_t latency         = 0x08;
constexpr std::uint8_t train_cycles    = 0x09;
constexpr std::uint8_t gate            = 0x0A;
constexpr std::uint8_t strobe          = 0x0B;
constexpr std::uint8_t coarse_weight   = 0x0C;     // bits 1 to 3 at 0x0C to 0x0E
constexpr std::uint8_t deskew_per_fine = 0x0F;
constexpr std::uint8_t trip            = 0x10;
constexpr std::uint8_t deskew          = 0x18;
}

// STATUS flags above bit 3, and the step codes of bits 15 to 12
enum class Failure { gate = 0, coarse, trim, eye, deskew, alignment, check, timeout };
enum class Step { settle = 1, gate, coarse, trim, eye, deskew, alignment, check };

// ----------------------------------------------------------------------------
// Setup
// ----------------------------------------------------------------------------

constexpr std::uint16_t marker_word = 0x11ED;
constexpr int burst_words           = 8;
constexpr int burst_bits            = 16 * burst_words;

struct LinkSetup {
    Tables                          full;
    std::optional<Tables>           half;
    double                          swing_scale      = 1;
    std::array<double, byte_lanes>  skew_ps{};
    int                             latency          = 16;
    double                          memory_output_ps = 1500;
    double                          strobe_offset_ps = 0;
    bool                            gate_shut        = false;
    int                             stuck_low_lane   = -1;

    // One lane may read through tables of its own (a ringing channel, say).
    int                             odd_lane         = -1;
    std::optional<Tables>           odd_tables;
};

// Codes as the logic drives them
struct CodeState {
    std::array<LaneCodes, byte_lanes> lanes{};
    StrobeCodes                       strobe{};
    bool                              half = false;

    bool operator==(const CodeState& other) const;
    bool operator!=(const CodeState& other) const { return !(*this == other); }
};

struct ReadRecord {
    long                                       request_cycle = 0;
    double                                     sampled_ps    = 0;
    double                                     first_edge_ps = 0;   // edge 0 at the driver
    double                                     window_end_ps = 0;
    bool                                       half          = false;
    CodeState                                  codes;
    std::array<Bits, byte_lanes>               bursts;
    std::array<LaneRead, byte_lanes>           delivered;
    std::array<std::array<std::uint16_t, burst_words>, byte_lanes> sent{};
    int                                        first_pulse   = -1;  // first rising edge let through
    int                                        pulses        = 0;
    double                                     gate_lead     = -1;  // strobe cycles before the first toggle
    bool                                       modelled      = false;
};

struct DeliveredWord {
    long                                  cycle = 0;
    std::array<std::uint16_t, byte_lanes> lanes{};
};

// ----------------------------------------------------------------------------
// Harness
// ----------------------------------------------------------------------------

class LinkHarness {
public:
    explicit LinkHarness(const LinkSetup& setup);
    ~LinkHarness();

    void run_cycles(long count);
    // Runs until done returns true or limit cycles pass; false on the limit
    bool run_until(const std::function<bool()>& done, long limit);
    bool wait_training(long limit);

    void release_reset();
    void write(std::uint8_t address, std::uint16_t data);
    // FINE_PER_COARSE and COARSE_WEIGHT1 to 3 from the line of these tables
    // and DESKEW_PER_FINE at full rate (half: the tables are half-speed ones,
    // whose fine steps are doubled)
    void write_line(const Tables& tables, bool half = false);
    std::uint16_t read(std::uint8_t address);

    // Memory timing moved against the logic clock, codes untouched
    void set_drift_ps(double drift) { drift_ps_ = drift; }

    Vabidqs_byte& top() { return *top_; }
    long cycles() const { return cycles_; }
    double now_ps() const { return now_ps_; }
    double clock_ps() const;
    double ui_ps() const;

    CodeState codes() const;
    int slip(int lane) const;
    bool training_done() const;
    bool training_failed() const;

    Byte& model(bool half = false);
    const Tables& tables(bool half = false) const;
    Bits lane_prbs(int lane, std::size_t count) const;

    const std::vector<ReadRecord>& reads() const { return reads_; }
    const std::vector<DeliveredWord>& delivered() const { return delivered_; }
    void clear_delivered() { delivered_.clear(); }

    long code_violations = 0;
    long reset_release_cycle = -1;
    long done_cycle = -1;
    long en_rise_cycle = -1;

private:
    enum class Kind { clock, burst, pulse, divider_edge, word_rise, word_fall, divider_reset };

    struct Event {
        double   time;
        long     order;
        Kind     kind;
        int      read;
        int      edge;
        unsigned generation;
        bool operator>(const Event& other) const
        {
            return time != other.time ? time > other.time : order > other.order;
        }
    };

    void push(double time, Kind kind, int read = 0, int edge = 0, unsigned generation = 0);
    void handle(const Event& event);
    void clock_edge();
    void request_read();
    void model_burst(int index);
    void strobe_pulse(const Event& event);
    void divider_edge(const Event& event);
    void word_rise(const Event& event);
    void record_word();
    void check_codes();
    bool bias_ready(double time) const;
    double delayed_edge_ps(const ReadRecord& read, int edge) const;
    std::uint64_t word_bits(int word) const;

    LinkSetup                                                       setup_;
    std::unique_ptr<Vabidqs_byte>                                   top_;
    std::unique_ptr<Byte>                                           full_;
    std::unique_ptr<Byte>                                           half_;
    std::unique_ptr<Byte>                                           odd_;
    std::priority_queue<Event, std::vector<Event>, std::greater<Event>> events_;
    std::vector<ReadRecord>                                         reads_;
    std::vector<DeliveredWord>                                      delivered_;
    std::array<unsigned, byte_lanes>                                prbs_state_{};

    // Pulses let through since the divider left reset: read, edge
    std::vector<std::pair<int, int>>                                passed_;
    int                                                             divider_count_ = 0;
    unsigned                                                        generation_    = 1;

    CodeState    last_codes_;
    double       now_ps_        = 0;
    long         order_         = 0;
    long         cycles_        = 0;
    double       drift_ps_      = 0;
    double       en_rise_ps_    = -1;
    double       gate_rise_ps_  = -1;
    bool         clock_half_    = false;
    bool         pending_write_ = false;
    std::uint8_t pending_address_ = 0;
    std::uint16_t pending_data_ = 0;
};

// ----------------------------------------------------------------------------
// Model checks shared by byte_train and logic_bench
// ----------------------------------------------------------------------------

// The logic's pass rule on one lane read: eight words, 48 transitions and no
// error in the checked bits, at any alignment
bool read_passes(const LaneRead& read, bool full_check);

// Frame bit that edge j samples is j + slip, from the strobe delay and the
// lane's own edge times; -99 when the lane misses a transition
int slip_from_delay(Lane& lane, const Bits& burst, const Bits& neighbour_a, const Bits& neighbour_b,
                    const Strobe& strobe, double ui_ps, double arrival_ps);
