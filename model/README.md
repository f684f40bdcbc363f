<!-- ---------------------------------------------------------------- -->
<!-- README.md  real-number model of the converter                      -->
<!-- ---------------------------------------------------------------- -->

# amrhalfrail real-number model

## 1. Design

The model is a real-number SystemVerilog description of the switch matrix, the non-overlap timing, both samplers, the test mux, the comparator, the load and the decap. It runs the controller's own RTL (`rtl/controller.sv`) unchanged inside the top, `amrhalfrail_model`, clocked at 20 MHz in Icarus (`iverilog -g2012`). One block is one file, and each file holds the equations of its block.

The switch matrix keeps the voltages across both fly capacitors and on the output node as state, and advances them in closed form from one event to the next (a clock edge, a phase edge, a change of load). No time step is involved, so a sweep from 10 uA to 1 mA runs in well under a second.

## 2. Top-level ports

The ports of `amrhalfrail_model` are listed below. The logic ports follow the IP's pins, and the real ports carry volts, amperes and joules.

| Port | Direction | Type | Meaning |
|---|---|---|---|
| ck | input | logic | 20 MHz clock |
| rst_n | input | logic | reset, active low; the controller's resets act on an edge, so a bench starts it with a falling edge |
| mode | input | logic [2:0] | MODE pins, decoded by the controller |
| trim | input | logic [4:0] | TRIM pins, offset binary |
| vin | input | real | supply, V |
| iload | input | real | current of the load sink, A |
| pad_now | input | real | PAD_NOW, V, taken by the V_NOW sampler in trim mode |
| pad_past | input | real | PAD_PAST, V, taken by the V_PAST sampler in trim mode |
| en | output | logic | burst enable from the controller |
| update | output | logic | V_PAST update from the controller |
| fire | output | logic | comparator decision |
| test_out | output | logic | TEST_OUT, the decision in trim mode |
| vout | output | real | output voltage, V |
| vnow | output | real | held V_NOW, V |
| vpast | output | real | held V_PAST, V |
| energy_in | output | real | energy drawn from VIN since time zero, clocked blocks and controller included, J |
| energy_load | output | real | energy delivered into the load since time zero, J |
| energy_stored | output | real | energy on the output, decap and fly capacitors, J |
| vout_integral | output | real | integral of VOUT since time zero, V s |
| cycles | output | int | rising CK edges since time zero |
| periods | output | int | switching periods since time zero |
| updates | output | int | V_PAST updates since time zero |

The parameters of the top hold typical values, so the model runs without any set. `tools/model.py` replaces them with the values extracted at a corner.
