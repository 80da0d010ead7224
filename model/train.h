// Training run of 16 lanes and the long run of lane 0
#pragma once

#include <iosfwd>
#include <string>
#include <vector>

#include "logic.h"

namespace linkmodel {

// link_model train PARAMS [--lanes 16] [--skew-us 1] [--seed N] [--noise-mv S] [--jitter-ps S]
//     [--wander-us 1000]
int run_train(const std::vector<std::string>& args, std::ostream& out, std::ostream& err,
              LogicFactory factory);

}  // namespace linkmodel
