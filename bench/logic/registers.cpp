// Register writes and refusals
#include <map>
#include <vector>

#include "bench/logic/cases.hpp"

namespace zebrel::logic_bench {

namespace {

using namespace model;

const char* const names[16] = {"CTRL", "DIV",  "WEIGHT_UNI", "WEIGHT_BI",       "KP",     "KI",    "KP_BI", "KI_BI",
                               "LOCK", "CAL", "CAL_FINE",   "FINE_PER_COARSE", "STATUS", "CODES", "ERROR", "COUNT"};

// Reset values of the writable registers, from the parameter defaults
const std::map<unsigned, unsigned> reset_values = {
    {reg_ctrl, 0x0003},  {reg_div, 0x0c0c},    {reg_weight_uni, 0x0003},      {reg_weight_bi, 0x0003},
    {reg_kp, 0x0021},    {reg_ki, 0x0071},     {reg_kp_bi, 0x0043},           {reg_ki_bi, 0x00b1},
    {reg_lock, 0x0063},  {reg_cal, 0x0a20},    {reg_cal_fine, 0x8000},        {reg_fine_per_coarse, 0x8078},
};

// The refusal rules of the register map
bool refused(unsigned address, unsigned value) {
    switch (address) {
    case reg_ctrl:
        return ((value >> 2) & 3u) == 3u;
    case reg_div:
        return (value & 15u) < 9u;
    case reg_weight_uni:
    case reg_weight_bi: {
        int sum = 0;
        for (int channel = 0; channel < 4; ++channel) {
            sum += weight_of(int((value >> (2 * channel)) & 3u));
        }
        return sum != 4;
    }
    case reg_kp:
    case reg_ki:
    case reg_kp_bi:
    case reg_ki_bi:
        return (value & 15u) == 0;
    case reg_lock: {
        const unsigned threshold = value & 15u;
        const unsigned window = (value >> 4) & 15u;
        return threshold < 1 || threshold > 13 || window < 2 || window > 10;
    }
    case reg_cal: {
        const unsigned window = (value >> 8) & 15u;
        return (value & 0xffu) > 63 || window < 8 || window > 12;
    }
    case reg_cal_fine:
        return false;
    case reg_fine_per_coarse:
        return (value & 0xffu) < 16 || ((value >> 8) & 0xffu) == 0;
    default:
        return true;
    }
}

// What an accepted write reads back as, reserved bits dropped
unsigned readback(unsigned address, unsigned value, unsigned divide_in_use) {
    switch (address) {
    case reg_ctrl:
        return value & 0x1fu;
    case reg_div:
        return (divide_in_use << 8) | (value & 15u);
    case reg_cal:
        return value & 0x0f3fu;
    case reg_cal_fine:
    case reg_fine_per_coarse:
        return value & 0xffffu;
    default:
        return value & 0xffu;
    }
}

std::vector<unsigned> values_for(unsigned address) {
    std::vector<unsigned> values;
    auto range = [&](unsigned count) {
        for (unsigned value = 0; value < count; ++value) {
            values.push_back(value);
        }
    };
    switch (address) {
    case reg_ctrl:
        range(64);
        values.insert(values.end(), {0xffc2u, 0xffceu, 0x002eu});
        break;
    case reg_div:
        range(16);
        values.insert(values.end(), {0xff0bu, 0x0f08u, 0xfff9u, 0x0c0fu});
        break;
    case reg_cal:
        range(4096);
        values.insert(values.end(), {0xfa20u, 0x5c3fu, 0xf840u});
        break;
    case reg_cal_fine:
        values = {0x0000u, 0x0001u, 0x8000u, 0xffffu, 0x1234u, 0xfc00u};
        break;
    case reg_fine_per_coarse:
        for (unsigned gain : {0u, 1u, 128u, 255u}) {
            for (unsigned codes = 0; codes < 256; ++codes) {
                values.push_back((gain << 8) | codes);
            }
        }
        break;
    case reg_status:
    case reg_codes:
    case reg_error:
    case reg_count:
        values = {0x0000u, 0xffffu, 0x5a5au};
        break;
    default:
        range(256);
        values.push_back(0xff00u | (reset_values.at(address) & 0xffu));
        break;
    }
    return values;
}

}  // namespace

void refused_writes(Scoreboard& board, const Table& table) {
    board.begin("refused_writes",
                "every register written with valid and invalid words: a refused write keeps the old value and "
                "raises bad_write until the next restart, an accepted one reads back without its reserved bits; "
                "a read-modify-write of DIV is accepted and DIV is taken at restart");
    Rig rig(table, 1, 1);
    Mesh& mesh = rig.mesh();

    // Stop the node, so that no measurement writes register 11 while the bus is exercised
    const unsigned stop = control_word(false, true, mode_reference, false, true);
    rig.run(8);
    std::map<unsigned, unsigned> held;
    std::string differ;
    for (const auto& [address, value] : reset_values) {
        held[address] = rig.read(0, address);
        if (held[address] != value && address != reg_ctrl) {
            differ += format(" %s 0x%04x (0x%04x)", names[address], held[address], value);
        }
    }
    board.check(differ.empty() && held[reg_ctrl] == reset_values.at(reg_ctrl),
                "registers read their reset values" + (differ.empty() ? std::string() : ", except" + differ));
    rig.write(0, reg_ctrl, stop);
    held[reg_ctrl] = stop & 0x1fu;
    unsigned divide_in_use = 12;

    for (unsigned address = 0; address < 16; ++address) {
        long writes = 0;
        long refusals = 0;
        long faults = 0;
        std::string first;
        auto fault = [&](const std::string& text) {
            if (faults++ == 0) {
                first = text;
            }
        };

        for (const unsigned value : values_for(address)) {
            const bool refuse = refused(address, value);

            // Take the read-only registers as they stand, since STATUS, ERROR and COUNT follow the logic
            if (address >= reg_status) {
                held[address] = rig.read(0, address);
            }
            unsigned after = 0;
            unsigned status = 0;
            rig.queue(0, address, value);
            mesh.read(0, address, [&](unsigned data) { after = data; });
            mesh.read(0, reg_status, [&](unsigned data) { status = data; });
            rig.drain();
            ++writes;

            // Judge the value kept or taken, and the flag on the port and in STATUS
            unsigned wanted = refuse ? held[address] : readback(address, value, divide_in_use);
            unsigned seen = after;
            if (address == reg_status) {
                wanted |= status_bad_write;
                seen |= status_bad_write;
            }
            if (seen != wanted) {
                fault(format("0x%04x %s, reads 0x%04x, wanted 0x%04x", value, refuse ? "refused" : "accepted", after,
                             wanted));
            }
            const bool flagged = mesh.outputs(0).bad_write;
            const bool flagged_status = (status & status_bad_write) != 0;
            if (flagged != refuse || flagged_status != refuse) {
                fault(format("0x%04x %s, bad_write %d, STATUS bit 3 %d", value, refuse ? "refused" : "accepted",
                             int(flagged), int(flagged_status)));
            }
            if (!refuse) {
                held[address] = wanted;
                if (address == reg_ctrl && (value & ctrl_restart)) {
                    divide_in_use = held[reg_div] & 15u;
                    held[reg_div] = (divide_in_use << 8) | divide_in_use;
                }
                continue;
            }

            // Clear the flag with a restart
            ++refusals;
            rig.queue(0, reg_ctrl, stop);
            mesh.read(0, reg_status, [&](unsigned data) { status = data; });
            rig.drain();
            held[reg_ctrl] = stop & 0x1fu;
            divide_in_use = held[reg_div] & 15u;
            held[reg_div] = (divide_in_use << 8) | divide_in_use;
            if (mesh.outputs(0).bad_write || (status & status_bad_write)) {
                fault(format("0x%04x refused, bad_write still set after the restart", value));
            }
        }
        if (address == reg_ctrl) {
            rig.write(0, reg_ctrl, stop);
            held[reg_ctrl] = stop & 0x1fu;
            divide_in_use = held[reg_div] & 15u;
            held[reg_div] = (divide_in_use << 8) | divide_in_use;
        }
        std::string judged;
        if (refusals > 0) {
            judged += "; each refused word left the value and raised bad_write until the restart";
        }
        if (refusals < writes) {
            judged += "; each accepted word read back";
        }
        board.check(faults == 0, format("%s: %ld writes, %ld refused", names[address], writes, refusals) +
                                     (faults == 0 ? judged : format("; %ld faults, first: ", faults) + first));
    }

    // Read DIV, change the pending n and write the word back with n in use in it
    rig.write(0, reg_div, 0x000c);
    rig.write(0, reg_ctrl, stop);
    const unsigned before = rig.read(0, reg_div);
    const unsigned modified = (before & ~15u) | 10u;
    rig.write(0, reg_div, modified);
    const bool flagged = mesh.outputs(0).bad_write;
    const unsigned pending = rig.read(0, reg_div);
    board.check(!flagged && pending == 0x0c0a,
                format("DIV read-modify-write 0x%04x to 0x%04x accepted (bad_write %d), reads 0x%04x", before,
                       modified, int(flagged), pending));
    rig.write(0, reg_ctrl, stop);
    const unsigned taken = rig.read(0, reg_div);
    board.check(taken == 0x0a0a && mesh.outputs(0).div_p == 2,
                format("DIV taken at restart: reads 0x%04x, div_p %u", taken, mesh.outputs(0).div_p));
    board.end();
}

}  // namespace zebrel::logic_bench
