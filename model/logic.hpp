// Node logic seen from the loop
#pragma once

#include <array>
#include <cstdint>
#include <functional>
#include <memory>

namespace zebrel::model {

enum Channel { north = 0, west = 1, south = 2, east = 3 };

struct LogicInputs {
    bool ref_clk = false;
    bool clk_fb = false;
    bool clk_half = false;
    bool rst_n = false;
    unsigned bb = 0;
    unsigned toggle = 0;
    std::array<std::uint8_t, 4> tdc{};
    bool mesh_locked = false;
    unsigned addr = 0;
    unsigned wdata = 0;
    bool we = false;
};

struct LogicOutputs {
    unsigned rdata = 0;
    std::uint64_t coarse_en = 0;
    std::uint64_t coarse_enb = 0;
    std::uint64_t fine_en = 0;
    std::uint64_t fine_enb = 0;
    unsigned div_p = 0;
    bool dco_en = false;
    bool ref_node = false;
    bool locked = false;
    bool lol = false;
    bool cal_fail = false;
    bool bad_write = false;
    bool link_en = true;  // a logic that does not drive it leaves its links on
};

// The engine sets every input and calls evaluate at each event that the logic can see.
class Logic {
public:
    virtual ~Logic() = default;
    virtual void evaluate(const LogicInputs& inputs, LogicOutputs& outputs) = 0;
};

using LogicFactory = std::function<std::unique_ptr<Logic>()>;

// Register addresses
enum Register : unsigned {
    reg_ctrl = 0,
    reg_div = 1,
    reg_weight_uni = 2,
    reg_weight_bi = 3,
    reg_kp = 4,
    reg_ki = 5,
    reg_kp_bi = 6,
    reg_ki_bi = 7,
    reg_lock = 8,
    reg_cal = 9,
    reg_cal_fine = 10,
    reg_fine_per_coarse = 11,
    reg_status = 12,
    reg_codes = 13,
    reg_error = 14,
    reg_count = 15,
};

// CTRL fields
constexpr unsigned ctrl_enable = 1u << 0;
constexpr unsigned ctrl_ref_node = 1u << 1;
constexpr unsigned ctrl_mode_shift = 2;
constexpr unsigned ctrl_warm_start = 1u << 4;
constexpr unsigned ctrl_restart = 1u << 5;
constexpr unsigned mode_reference = 0;
constexpr unsigned mode_unidirectional = 1;
constexpr unsigned mode_bidirectional = 2;

// STATUS fields
constexpr unsigned status_locked = 1u << 0;
constexpr unsigned status_lol = 1u << 1;
constexpr unsigned status_cal_fail = 1u << 2;
constexpr unsigned status_bad_write = 1u << 3;
constexpr unsigned status_bidirectional = 1u << 8;
constexpr unsigned status_stopped_shift = 9;
constexpr unsigned status_link_en = 1u << 13;

// FINE_PER_COARSE fields: fine codes per coarse step in 6.2, gain scale in 1.7 above it
constexpr unsigned fine_per_coarse_mask = 0xffu;
constexpr unsigned gain_scale_shift = 8;
constexpr unsigned gain_scale_mask = 0xffu;
constexpr int gain_scale_fraction_bits = 7;

inline double gain_scale_of(unsigned register11) {
    return double((register11 >> gain_scale_shift) & gain_scale_mask) / double(1u << gain_scale_fraction_bits);
}

inline unsigned with_gain_scale(unsigned register11, unsigned field) {
    return (register11 & ~(gain_scale_mask << gain_scale_shift)) | ((field & gain_scale_mask) << gain_scale_shift);
}

}  // namespace zebrel::model
