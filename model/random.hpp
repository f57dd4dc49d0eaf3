// Seeded draws for mismatch and start conditions
#pragma once

#include <cmath>
#include <cstdint>

namespace zebrel::model {

// SplitMix64 with Box-Muller, written out so that a seed gives the same draws on any library.
class Random {
public:
    explicit Random(std::uint64_t seed) : state_(seed * 0x9E3779B97F4A7C15ULL + 0x2545F4914F6CDD1DULL) {}

    std::uint64_t next() {
        std::uint64_t z = (state_ += 0x9E3779B97F4A7C15ULL);
        z = (z ^ (z >> 30)) * 0xBF58476D1CE4E5B9ULL;
        z = (z ^ (z >> 27)) * 0x94D049BB133111EBULL;
        return z ^ (z >> 31);
    }

    // Uniform on [0, 1)
    double uniform() { return double(next() >> 11) * 0x1.0p-53; }

    double normal() {
        const double u1 = 1.0 - uniform();
        const double u2 = uniform();
        return std::sqrt(-2.0 * std::log(u1)) * std::cos(6.283185307179586 * u2);
    }

    int below(int count) { return int(uniform() * count); }

private:
    std::uint64_t state_;
};

}  // namespace zebrel::model
