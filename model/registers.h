// Register addresses of slice_logic (slice_pkg)
#pragma once

namespace linkmodel {
namespace reg {

constexpr int control = 0x00;
constexpr int restore_code = 0x01;
constexpr int refh_default = 0x02;
constexpr int refl_default = 0x03;
constexpr int delay_default = 0x04;
constexpr int prbs_seed = 0x05;
constexpr int settle = 0x06;
constexpr int coarse_limit = 0x07;
constexpr int pass_limit = 0x08;
constexpr int prbs_hold = 0x09;
constexpr int override_enable = 0x0A;
constexpr int refh_override = 0x0B;
constexpr int refl_override = 0x0C;
constexpr int delay_override = 0x0D;
constexpr int trim_n0_override = 0x0E;
constexpr int trim_n1_override = 0x0F;
constexpr int trim_p0_override = 0x10;
constexpr int trim_p1_override = 0x11;
constexpr int timeout_base = 0x20;
constexpr int status = 0x30;
constexpr int error = 0x31;
constexpr int refh_code = 0x32;
constexpr int refl_code = 0x33;
constexpr int delay_code = 0x34;
constexpr int trim_n0 = 0x35;
constexpr int trim_n1 = 0x36;
constexpr int trim_p0 = 0x37;
constexpr int trim_p1 = 0x38;
constexpr int link = 0x39;

}  // namespace reg
}  // namespace linkmodel
