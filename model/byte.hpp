// ============================================================================
// byte.hpp : eight DQ lanes sharing one strobe
// ============================================================================
#pragma once

#include "channel.hpp"
#include "lane.hpp"
#include "tables.hpp"

#include <array>
#include <memory>

constexpr int byte_lanes = 8;

struct ByteSetup {
    double ui_ps       = 625;
    double swing_scale = 1;
    double step_ps     = 4;
    std::array<double, byte_lanes> skew_ps{};
};

class Byte {
public:
    Byte(const Tables& tables, const ByteSetup& setup);
    Byte(const Byte&) = delete;
    Byte& operator=(const Byte&) = delete;

    void set_codes(int lane, const LaneCodes& codes);
    void set_strobe(const StrobeCodes& codes);
    void set_strobe_offset(double offset_ps);
    const Strobe& strobe() const { return strobe_; }

    Lane& lane(int index);
    const Channel& channel() const { return channel_; }

    // The neighbours of lane i are lanes i - 1 and i + 1. below and above
    // are the lines beside lanes 0 and 7, quiet when empty.
    std::array<LaneRead, byte_lanes> read(const std::array<Bits, byte_lanes>& bursts, const Bits& below = {},
                                          const Bits& above = {});

    std::array<LaneFigures, byte_lanes> analyse(const std::array<Bits, byte_lanes>& bursts, const Bits& below = {},
                                                const Bits& above = {}, const Noise& noise = Noise());

private:
    const Bits& neighbour(const std::array<Bits, byte_lanes>& bursts, int index, const Bits& below,
                          const Bits& above) const;

    Tables tables_;
    Channel channel_;
    Strobe strobe_;
    std::vector<std::unique_ptr<Lane>> lanes_;
};
