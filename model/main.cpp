// link_model: train the lanes with the logic, or compare one lane with the transistor run
#include <iostream>
#include <string>
#include <vector>

#include "logic.h"
#include "margin.h"
#include "train.h"

int main(int argc, char** argv) {
    std::vector<std::string> args(argv + 1, argv + argc);
    std::string command = args.empty() ? "" : args.front();
    if (!args.empty())
        args.erase(args.begin());
    if (command == "train")
        return linkmodel::run_train(args, std::cout, std::cerr, linkmodel::make_verilated_logic);
    if (command == "margin")
        return linkmodel::run_margin(args, std::cout, std::cerr);
    std::cerr << "usage: link_model train PARAMS [--lanes 16] [--skew-us 1] [--seed N]\n"
                 "           [--noise-mv S] [--jitter-ps S] [--wander-us 1000]\n"
                 "       link_model margin PARAMS --codes CODES --bits BITS\n";
    return 2;
}
