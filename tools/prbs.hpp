// ============================================================================
// prbs.hpp : PRBS7 generator, x^7 + x^6 + 1
// ============================================================================
#pragma once

#include <cstddef>
#include <vector>

class Prbs7 {
public:
    explicit Prbs7(unsigned seed);
    int next();
    unsigned state() const { return state_; }

private:
    unsigned state_;
};

std::vector<int> prbs7_bits(unsigned seed, std::size_t count);
