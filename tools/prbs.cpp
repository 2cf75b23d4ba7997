// ============================================================================
// prbs.cpp : PRBS7 generator, x^7 + x^6 + 1
// ============================================================================
#include "prbs.hpp"

#include <stdexcept>
#include <string>

Prbs7::Prbs7(unsigned seed) : state_(seed)
{
    if (seed == 0 || seed > 0x7f)
        throw std::runtime_error("PRBS7 seed must be 1 to 127, got " + std::to_string(seed));
}

// The output bit is the feedback bit, which also enters the register as its
// new LSB. A checker that loads seven received bits therefore predicts the rest.
int Prbs7::next()
{
    unsigned feedback = ((state_ >> 6) ^ (state_ >> 5)) & 1u;
    state_ = ((state_ << 1) | feedback) & 0x7fu;
    return static_cast<int>(feedback);
}

std::vector<int> prbs7_bits(unsigned seed, std::size_t count)
{
    Prbs7 generator(seed);
    std::vector<int> bits(count);
    for (auto& bit : bits)
        bit = generator.next();
    return bits;
}
