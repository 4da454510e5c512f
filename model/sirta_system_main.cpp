#include <memory>

#include "Vsirta_system.h"
#include "verilated.h"

int main(int argc, char** argv) {
    auto context = std::make_unique<VerilatedContext>();
    context->commandArgs(argc, argv);
    auto system = std::make_unique<Vsirta_system>(context.get());

    system->clk = 0;
    system->eval();
    while (!context->gotFinish()) {
        system->clk = !system->clk;
        system->eval();
    }
    system->final();
    return 0;
}
