// Calibration logic shim for d_cosim

#include "verilated.h"
#include "Vcal_cosim.h"

#include "ngspice/cmtypes.h"
#include "ngspice/cosim.h"

namespace {

const unsigned int INPUT_BITS = 5;
const unsigned int OUTPUT_BITS = 9;

// The model owns its context for the whole run, because the shim that
// ngspice's vlnggen builds frees its VerilatedContext at the end of setup.
struct Model {
    VerilatedContext context;
    Vcal_cosim top{&context};
    unsigned char previous[OUTPUT_BITS] = {};
    bool input_changed = false;
};

// Set one input bit; d_cosim numbers the bits from the most significant
void accept_input(struct co_info *info, unsigned int index, Digital_t *value)
{
    if (index >= INPUT_BITS || value->state == UNKNOWN)
        return;
    Model *model = static_cast<Model *>(info->handle);
    model->input_changed = true;
    const unsigned int mask = 1u << (INPUT_BITS - 1 - index);
    if (value->state == ONE)
        model->top.din |= mask;
    else
        model->top.din &= ~mask;
}

// Evaluate and report the outputs
// When ngspice rejects a timestep, XSPICE takes back the output events of
// that step, but the model has already taken the clock edge and does not
// change again when the edge is replayed. Reporting only the bits that
// changed then loses the event for good (a whole strobe pulse went missing
// in a sign-off run), so after every input change all bits are reported and
// d_cosim sends on those that differ from its own, rolled-back, outputs.
void step(struct co_info *info)
{
    Model *model = static_cast<Model *>(info->handle);
    model->top.eval();
    const bool report_all = model->input_changed;
    model->input_changed = false;
    for (unsigned int index = 0; index < OUTPUT_BITS; ++index) {
        const unsigned char bit = (model->top.dout >> (OUTPUT_BITS - 1 - index)) & 1u;
        if (!report_all && bit == model->previous[index])
            continue;
        model->previous[index] = bit;
        Digital_t value = {bit ? ONE : ZERO, STRONG};
        (*info->out_fn)(info, index, &value);
    }
}

void cleanup(struct co_info *info)
{
    delete static_cast<Model *>(info->handle);
    info->handle = nullptr;
}

}  // namespace

extern "C" void Cosim_setup(struct co_info *info)
{
    info->handle = new Model;
    info->in_count = INPUT_BITS;
    info->out_count = OUTPUT_BITS;
    info->inout_count = 0;
    info->in_fn = accept_input;
    info->step = step;
    info->cleanup = cleanup;

    // Verilator advances only on input, so step after every input change.
    info->method = After_input;
}
