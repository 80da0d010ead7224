// Ports of one die's slice_logic, and the logic behind them
#pragma once

#include <cstdint>
#include <functional>
#include <memory>

namespace linkmodel {

struct LogicPins {
    // inputs
    uint8_t clk_i = 0;
    uint8_t rst_ni = 0;
    uint8_t master_i = 0;
    uint8_t tx_clk_i = 0;
    uint8_t rx_clk_i = 0;
    uint8_t rx_data_i = 0;
    uint8_t rx_own_i = 0;
    uint8_t reg_we_i = 0;
    uint8_t reg_addr_i = 0;
    uint8_t reg_wdata_i = 0;
    uint8_t user_word_i = 0;

    // outputs
    uint8_t tx_data_o = 0;
    uint8_t tie_h_o = 0;
    uint8_t tie_l_o = 0;
    uint8_t fast_o = 0;
    uint8_t refh_code_o = 0;
    uint8_t refl_code_o = 0;
    uint8_t delay_code_o = 0;
    uint8_t trim_n0_o = 0;
    uint8_t trim_n1_o = 0;
    uint8_t trim_p0_o = 0;
    uint8_t trim_p1_o = 0;
    uint8_t reg_rdata_o = 0;
    uint8_t user_ready_o = 0;
    uint8_t user_word_o = 0;
    uint8_t user_valid_o = 0;
    uint8_t done_o = 0;
    uint8_t error_o = 0;
    uint8_t state_o = 0;

    uint8_t trim(int slicer) const {
        switch (slicer) {
            case 0: return trim_n0_o;
            case 1: return trim_n1_o;
            case 2: return trim_p0_o;
            default: return trim_p1_o;
        }
    }
};

// Takes the inputs from pins, settles, and writes the outputs back
class DieLogic {
public:
    virtual ~DieLogic() = default;
    virtual void eval(LogicPins& pins) = 0;
};

using LogicFactory = std::function<std::unique_ptr<DieLogic>()>;

// slice_logic through Verilator (verilated_logic.cpp)
std::unique_ptr<DieLogic> make_verilated_logic();

}  // namespace linkmodel
