#include <cstdio>
#include <cstdlib>
#include <memory>

#include "Vmodel_search.h"
#include "verilated.h"

namespace {

const uint64_t HALF_PERIOD = 500000;        // ps, 1 MHz clock
const uint64_t TIME_LIMIT = 400000000000000; // ps, beyond the slowest possible search

}  // namespace

int main(int argc, char** argv) {
    auto context = std::make_unique<VerilatedContext>();
    context->commandArgs(argc, argv);
    auto top = std::make_unique<Vmodel_search>(context.get());

    // The clock edge and the model's own delays are merged into one time axis.
    uint64_t next_edge = HALF_PERIOD;
    top->clk = 0;
    top->eval();
    while (!top->finished && !context->gotFinish() && context->time() < TIME_LIMIT) {
        uint64_t now = next_edge;
        if (top->eventsPending() && top->nextTimeSlot() < now) now = top->nextTimeSlot();
        context->time(now);
        if (now == next_edge) {
            top->clk = !top->clk;
            next_edge += HALF_PERIOD;
        }
        top->eval();
    }
    top->final();

    if (context->gotError() || !top->finished) {
        std::fprintf(stderr, "model search did not finish (%.3f s simulated)\n", context->time() * 1.0e-12);
        return 1;
    }
    return 0;
}
