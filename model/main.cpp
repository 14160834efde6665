// Loop model program
#include <iostream>
#include <string>
#include <vector>

#include "commands.h"

int main(int argc, char** argv)
{
    std::vector<std::string> args(argv + 1, argv + argc);
    return txpll::run_model(args, std::cout, std::cerr);
}
