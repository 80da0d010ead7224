// slice_logic through Verilator
#include <memory>

#include "Vslice_logic.h"
#include "logic.h"
#include "verilated.h"

namespace linkmodel {

namespace {

class VerilatedLogic : public DieLogic {
public:
    VerilatedLogic() : model_(std::make_unique<Vslice_logic>()) {}
    ~VerilatedLogic() override { model_->final(); }

    void eval(LogicPins& pins) override {
        Vslice_logic& m = *model_;
        m.clk_i = pins.clk_i;
        m.rst_ni = pins.rst_ni;
        m.master_i = pins.master_i;
        m.tx_clk_i = pins.tx_clk_i;
        m.rx_clk_i = pins.rx_clk_i;
        m.rx_data_i = pins.rx_data_i;
        m.rx_own_i = pins.rx_own_i;
        m.reg_we_i = pins.reg_we_i;
        m.reg_addr_i = pins.reg_addr_i;
        m.reg_wdata_i = pins.reg_wdata_i;
        m.user_word_i = pins.user_word_i;

        m.eval();

        pins.tx_data_o = m.tx_data_o;
        pins.tie_h_o = m.tie_h_o;
        pins.tie_l_o = m.tie_l_o;
        pins.fast_o = m.fast_o;
        pins.refh_code_o = m.refh_code_o;
        pins.refl_code_o = m.refl_code_o;
        pins.delay_code_o = m.delay_code_o;
        pins.trim_n0_o = m.trim_n0_o;
        pins.trim_n1_o = m.trim_n1_o;
        pins.trim_p0_o = m.trim_p0_o;
        pins.trim_p1_o = m.trim_p1_o;
        pins.reg_rdata_o = m.reg_rdata_o;
        pins.user_ready_o = m.user_ready_o;
        pins.user_word_o = m.user_word_o;
        pins.user_valid_o = m.user_valid_o;
        pins.done_o = m.done_o;
        pins.error_o = m.error_o;
        pins.state_o = m.state_o;
    }

private:
    std::unique_ptr<Vslice_logic> model_;
};

}  // namespace

std::unique_ptr<DieLogic> make_verilated_logic() {
    return std::make_unique<VerilatedLogic>();
}

}  // namespace linkmodel
