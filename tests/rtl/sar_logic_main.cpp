// Sequence test driver

#include <memory>

#include "verilated.h"
#include "Vsar_logic_tb.h"
#include "Vsar_logic_tb__Dpi.h"

static bool finished = false;
static int failed_checks = 0;

void report_verdict(int failed) {
    finished = true;
    failed_checks = failed;
}

int main(int argc, char **argv) {
    const std::unique_ptr<VerilatedContext> context{new VerilatedContext};
    context->threads(1);
    context->commandArgs(argc, argv);
    const std::unique_ptr<Vsar_logic_tb> top{new Vsar_logic_tb{context.get(), ""}};

    // Run until the testbench reports its verdict
    // Stop here rather than through $finish, because Verilator prints a line after $finish and the verdict must stay last.
    while (!finished && !context->gotFinish()) {
        top->eval();
        if (!top->eventsPending())
            break;
        context->time(top->nextTimeSlot());
    }
    top->final();

    // Fail a run that ended without a verdict
    if (!finished)
        return 1;
    return failed_checks > 0 ? 1 : 0;
}
