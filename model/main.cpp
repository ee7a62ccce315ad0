#include <memory>
#include <string>
#include <vector>

#include "verilated.h"
#include VTOP_HEADER

// positional arguments reach the model as +arg1=..., +arg2=...
int main(int argc, char** argv) {
    std::vector<std::string> arguments{argv[0]};
    for (int k = 1; k < argc; ++k)
        arguments.push_back("+arg" + std::to_string(k) + "=" + argv[k]);
    std::vector<const char*> pointers;
    for (const auto& argument : arguments)
        pointers.push_back(argument.c_str());

    const auto context = std::make_unique<VerilatedContext>();
    context->commandArgs(static_cast<int>(pointers.size()), pointers.data());
    const auto top = std::make_unique<VTOP>(context.get());

    while (!context->gotFinish()) {
        top->eval();
        if (!top->eventsPending())
            break;
        context->time(top->nextTimeSlot());
    }
    top->final();
    if (!context->gotFinish())
        return 3;
    return context->gotError() ? 1 : 0;
}
