// C++ stand-in for slice_logic in the link tests
#pragma once

#include <vector>

#include "logic.h"

namespace linkmodel {

// Fixed codes, the tie released after a set number of words and PRBS7 after another. Every
// received group and register write is kept, and a register reads back its address xor 0x5A
// one clk_i edge later.
class StandInLogic : public DieLogic {
public:
    struct Settings {
        int refh_code = 30;
        int refl_code = 30;
        int restore_code = 50;
        int delay_code = 8;
        int release_words = 20;
        int prbs_words = 40;
        uint8_t seed = 0x7F;
    };

    explicit StandInLogic(const Settings& settings) : settings_(settings), state_(settings.seed) {}

    void eval(LogicPins& pins) override {
        bool clk_rise = pins.clk_i && !clk_;
        bool tx_rise = pins.tx_clk_i && !tx_clk_;
        bool rx_rise = pins.rx_clk_i && !rx_clk_;
        clk_ = pins.clk_i;
        tx_clk_ = pins.tx_clk_i;
        rx_clk_ = pins.rx_clk_i;

        if (!pins.rst_ni) {
            words_ = 0;
            state_ = settings_.seed;
            pins.tx_data_o = 0;
        } else {
            if (clk_rise) {
                ++words_;
                if (pins.reg_we_i)
                    writes.push_back({pins.reg_addr_i, pins.reg_wdata_i});
                rdata_ = static_cast<uint8_t>(pins.reg_addr_i ^ 0x5A);
            }
            if (tx_rise) {
                uint8_t bits = 0;
                if (words_ >= settings_.prbs_words)
                    for (int j = 0; j < 4; ++j) {
                        int bit = ((state_ >> 6) ^ (state_ >> 5)) & 1;
                        state_ = static_cast<uint8_t>(((state_ << 1) | bit) & 0x7F);
                        bits = static_cast<uint8_t>(bits | bit << j);
                        sent.push_back(bit);
                    }
                pins.tx_data_o = bits;
            }
            if (rx_rise)
                for (int j = 0; j < 4; ++j) {
                    received.push_back((pins.rx_data_i >> j) & 1);
                    received_own.push_back((pins.rx_own_i >> j) & 1);
                }
        }
        bool tied = !pins.rst_ni || words_ < settings_.release_words;
        pins.tie_l_o = tied;
        pins.tie_h_o = 0;
        pins.refh_code_o = static_cast<uint8_t>(settings_.refh_code);
        pins.refl_code_o = static_cast<uint8_t>(tied ? settings_.restore_code : settings_.refl_code);
        pins.delay_code_o = static_cast<uint8_t>(settings_.delay_code);
        pins.done_o = words_ >= settings_.prbs_words;
        pins.reg_rdata_o = rdata_;
    }

    struct Write {
        int address;
        int value;
    };
    std::vector<Write> writes;
    std::vector<int> sent;
    std::vector<int> received;
    std::vector<int> received_own;

private:
    Settings settings_;
    uint8_t state_;
    long words_ = 0;
    uint8_t rdata_ = 0;
    bool clk_ = false, tx_clk_ = false, rx_clk_ = false;
};

}  // namespace linkmodel
