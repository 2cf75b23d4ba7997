// ============================================================================
// byte.cpp : eight DQ lanes sharing one strobe
// ============================================================================
#include "byte.hpp"

#include <string>

Byte::Byte(const Tables& tables, const ByteSetup& setup)
    : tables_(tables), channel_(tables_, setup.ui_ps, setup.swing_scale, setup.step_ps)
{
    for (int index = 0; index < byte_lanes; ++index)
        lanes_.push_back(std::make_unique<Lane>(tables_, channel_, setup.skew_ps[index]));
}

Lane& Byte::lane(int index)
{
    if (index < 0 || index >= byte_lanes)
        throw std::out_of_range("lane " + std::to_string(index) + " is not in the byte");
    return *lanes_[static_cast<std::size_t>(index)];
}

void Byte::set_codes(int index, const LaneCodes& codes)
{
    lane(index).set_codes(codes);
}

void Byte::set_strobe(const StrobeCodes& codes)
{
    if (codes.coarse < 0 || codes.coarse >= coarse_codes || codes.fine < 0 || codes.fine >= fine_codes)
        throw std::out_of_range("strobe codes run from 0 to 15");
    strobe_.codes = codes;
}

void Byte::set_strobe_offset(double offset_ps)
{
    strobe_.offset_ps = offset_ps;
}

const Bits& Byte::neighbour(const std::array<Bits, byte_lanes>& bursts, int index, const Bits& below,
                            const Bits& above) const
{
    if (index < 0)
        return below;
    if (index >= byte_lanes)
        return above;
    return bursts[static_cast<std::size_t>(index)];
}

std::array<LaneRead, byte_lanes> Byte::read(const std::array<Bits, byte_lanes>& bursts, const Bits& below,
                                            const Bits& above)
{
    std::array<LaneRead, byte_lanes> reads;
    for (int index = 0; index < byte_lanes; ++index)
        reads[static_cast<std::size_t>(index)] =
            lane(index).read(bursts[static_cast<std::size_t>(index)], neighbour(bursts, index - 1, below, above),
                             neighbour(bursts, index + 1, below, above), strobe_);
    return reads;
}

std::array<LaneFigures, byte_lanes> Byte::analyse(const std::array<Bits, byte_lanes>& bursts, const Bits& below,
                                                  const Bits& above, const Noise& noise)
{
    std::array<LaneFigures, byte_lanes> figures;
    for (int index = 0; index < byte_lanes; ++index)
        figures[static_cast<std::size_t>(index)] =
            lane(index).analyse(bursts[static_cast<std::size_t>(index)], neighbour(bursts, index - 1, below, above),
                                neighbour(bursts, index + 1, below, above), strobe_, noise);
    return figures;
}
