// ----------------------------------------------------------------
// controller.sv  pulse expander, PAS counter, update pulse, modes
// ----------------------------------------------------------------

// ---------------------------------------------------------------- clock gate
// Synthesis takes the kit's integrated clock gate. The model below is the
// same latch, transparent while clk is low, and an AND gate.
module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clock
);
`ifdef SYNTHESIS
    sg13g2_lgcp_1 kit_gate (
        .CLK (clk),
        .GATE(enable),
        .GCLK(gated_clock)
    );
`else
    logic enable_latched;

    always_latch
        if (!clk) enable_latched = enable;

    assign gated_clock = clk & enable_latched;
`endif
endmodule

// ---------------------------------------------------------------- reset latch
// Transparent while gate_n is low. Synthesis takes the kit's latch with
// reset, since an inferred one gets its reset merged into the gate.
module reset_latch (
    input  logic gate_n,
    input  logic reset_n,
    input  logic d,
    output logic q
);
`ifdef SYNTHESIS
    sg13g2_dllrq_1 kit_latch (
        .D      (d),
        .GATE_N (gate_n),
        .RESET_B(reset_n),
        .Q      (q)
    );
`else
    always_latch
        if (!reset_n)     q <= 1'b0;
        else if (!gate_n) q <= d;
`endif
endmodule

// ---------------------------------------------------------------- controller
module controller #(
    parameter int BURST_CYCLES  = 2,
    parameter int LIGHT_CYCLES  = 1,
    parameter int HEAVY_WITHIN  = 6,
    parameter int FORCED_CYCLES = 1,
    parameter int PAS_CYCLES    = 32
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       fire,
    input  logic [2:0] mode,
    output logic       en,
    output logic       update,
    output logic       trimsel,
    output logic       obssel,
    output logic       test_out
);
    // burst_left holds up to one less than the longest burst
    localparam int LONGEST   = BURST_CYCLES > FORCED_CYCLES ? BURST_CYCLES : FORCED_CYCLES;
    localparam int LEFT_BITS = LONGEST > 2 ? $clog2(LONGEST) : 1;

    // PAS counter value at the rising edge that starts a forced burst, and
    // at the rising edge that forces the update
    localparam logic [4:0] PAS_START = 5'(PAS_CYCLES - FORCED_CYCLES);
    localparam logic [4:0] PAS_LAST  = 5'(PAS_CYCLES - 1);

    localparam logic [2:0] MODE_NORMAL   = 3'b000;
    localparam logic [2:0] MODE_CONSTANT = 3'b001;
    localparam logic [2:0] MODE_FREEZE   = 3'b010;
    localparam logic [2:0] MODE_OBSERVE  = 3'b011;
    localparam logic [2:0] MODE_TRIM     = 3'b100;

    logic [2:0]           mode_meta;
    logic [2:0]           mode_sync;
    logic [4:0]           pas_count;
    logic [4:0]           pas_count_n;
    logic [LEFT_BITS-1:0] burst_left;
    logic                 update_mark;
    logic                 update_taken;
    logic                 update_pulse;
    logic                 update_masked;

    // ------------------------------------------------------------ mode decode
    logic constant_mode, observe_mode, trim_mode, loop_mode;

    assign constant_mode = (mode_sync == MODE_CONSTANT);
    assign observe_mode  = (mode_sync == MODE_OBSERVE);
    assign trim_mode     = (mode_sync == MODE_TRIM);
    assign loop_mode     = !constant_mode && !trim_mode;

    // ------------------------------------------------------------ sequence terms
    logic burst, heavy, pas_start, trigger, active, burst_end, mode_change, mode_next, update_set;
    logic [LEFT_BITS-1:0] left_next, fired_left;

    // A decision that comes within HEAVY_WITHIN cycles of the last update,
    // or during a burst, marks a heavy load and gets BURST_CYCLES periods.
    // At light load one period moves more charge for its energy, because
    // each later period of a burst closes a smaller share of the deficit.
    assign burst       = (burst_left != '0);
    assign heavy       = burst || (pas_count < 5'(HEAVY_WITHIN));
    assign fired_left  = LEFT_BITS'(heavy ? BURST_CYCLES - 1 : LIGHT_CYCLES - 1);
    assign pas_start   = (pas_count == PAS_START) && !burst;
    assign trigger     = loop_mode && (fire || pas_start);
    assign active      = trigger || burst;
    assign left_next   = trigger ? (fire ? fired_left : LEFT_BITS'(FORCED_CYCLES - 1))
                       : burst   ? burst_left - 1'b1 : '0;
    assign burst_end   = active && (left_next == '0);
    assign mode_change = (mode_meta != mode_sync);

    // The update of a mode change is forced at an odd count, because bit 0
    // falls at that edge and clocks the new mode into mode_sync.
    assign mode_next   = mode_change && pas_count[0];
    assign update_set  = burst_end || (pas_count == PAS_LAST) || mode_next;

    // ------------------------------------------------------------ outputs
    // en is combinational in fire: the enable latch of the non-overlap
    // generator takes it at the falling edge plus D, before any register here.
    // Reset holds constant density. UPDATE is high in reset, so the loop
    // cannot fire, and without switching the output fell about 7 mV a cycle at
    // 200 uA.
    assign en       = !rst_n || constant_mode || (loop_mode && active);
    assign update   = (trim_mode || update_pulse) && !update_masked;
    assign trimsel  = trim_mode;
    assign obssel   = observe_mode;
    assign test_out = trim_mode && fire;

    // ------------------------------------------------------------ clock gates
    // The sequence gate is the only cell besides the counter's first bit
    // that sees every clock. It ticks for a burst and for the rising edge
    // that starts an update, and while the synchroniser stages differ, so
    // the update mask is set before the new mode acts. The mode
    // synchroniser runs on the falling edge of pas_count[0], a register
    // output without the clear race of the upper bits. Bit 0 falls at every
    // rising edge that follows an odd count, whether that edge counts or
    // clears, and stays low for two cycles at most (two updates in a row),
    // so the synchroniser ticks at least every third cycle.
    logic sequence_clock, half_clock, mode_clock;

    clock_gate sequence_gate (
        .clk        (clk),
        .enable     (active || update_set || update_pulse || mode_change),
        .gated_clock(sequence_clock)
    );

    assign half_clock = pas_count_n[0];

    // The gate latch sees the asynchronous pins and may resolve late, but
    // only while the two stages agree, so a short clock then reloads
    // mode_sync with its own value.
    clock_gate mode_gate (
        .clk        (half_clock),
        .enable     (mode != mode_meta || mode_change),
        .gated_clock(mode_clock)
    );

    // ------------------------------------------------------------ PAS counter
    // Bit 0 is synchronous, bits 1 to 4 ripple on the falling edge of the
    // bit below. The update pulse clears them asynchronously, so the count
    // after the k-th rising edge from an update is k, as for a synchronous
    // counter. Bit 0 stays low until the next rising edge, so releasing
    // the clear at the falling edge loses no count.
    logic pas_clear_n;

    assign pas_clear_n = rst_n && !update_pulse;
    assign pas_count_n = ~pas_count;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) pas_count[0] <= 1'b0;
        else        pas_count[0] <= !update_set && !pas_count[0];

    for (genvar bit_index = 1; bit_index < 5; bit_index++) begin : ripple
        always_ff @(posedge pas_count_n[bit_index - 1] or negedge pas_clear_n)
            if (!pas_clear_n) pas_count[bit_index] <= 1'b0;
            else              pas_count[bit_index] <= pas_count_n[bit_index];
    end

    // ------------------------------------------------------------ mode synchroniser
    always_ff @(posedge mode_clock or negedge rst_n)
        if (!rst_n) mode_meta <= MODE_NORMAL;
        else        mode_meta <= mode;

    always_ff @(posedge mode_clock or negedge rst_n)
        if (!rst_n) mode_sync <= MODE_NORMAL;
        else        mode_sync <= mode_meta;

    // ------------------------------------------------------------ update mask
    // Freeze and constant density take no update. mode_sync changes just
    // after the rising edge that starts the forced update, so a mask decoded
    // from it cut that pulse to a runt. The mask is taken at a falling edge
    // from the mode that the next rising edge leaves in mode_sync, which is
    // mode_meta when the stages differ and pas_count[0] is high, since bit 0
    // then falls at that edge, and mode_sync otherwise. Its gate ticks only
    // when that mode changes the mask, which happens in a cycle that starts
    // with no update. The mask also ends trim mode's UPDATE at the last
    // falling edge before freeze or constant density, where V_PAST holds
    // the pad level, because trim_mode itself falls after the rising edge.
    logic [2:0] coming_mode;
    logic       coming_masked, mask_clock;

    assign coming_mode   = mode_next ? mode_meta : mode_sync;
    assign coming_masked = (coming_mode == MODE_CONSTANT) || (coming_mode == MODE_FREEZE);

    clock_gate mask_gate (
        .clk        (!sequence_clock),
        .enable     (coming_masked != update_masked),
        .gated_clock(mask_clock)
    );

    always_ff @(posedge mask_clock or negedge rst_n)
        if (!rst_n) update_masked <= 1'b0;
        else        update_masked <= coming_masked;

    // ------------------------------------------------------------ expander
    always_ff @(posedge sequence_clock or negedge rst_n)
        if (!rst_n) burst_left <= '0;
        else        burst_left <= left_next;

    // ------------------------------------------------------------ update pulse
    // The pulse is high while update_mark and update_taken are equal. The
    // mark turns at the rising edge that starts an update and update_taken
    // follows when the sequence clock falls, so UPDATE is low again before
    // the next rising edge, where it would reopen the V_PAST sampler without
    // its bottom-plate sequence. An update due at the very next rising edge,
    // as when a burst runs through the forced update, starts a pulse of its
    // own, since the comparator cannot fire at an update edge and the burst
    // ends one cycle late. Both registers reset to zero, so UPDATE is high
    // during reset.
    //
    // update_taken is a latch, transparent while the sequence clock is low,
    // so the pulse of a reset released while CK is low ends at the release,
    // after its last falling edge. A flip-flop ended that pulse at the next
    // rising edge, while CK was high. The sequence gate stays enabled by the
    // pulse during reset, so a release while CK is high still waits for the
    // falling edge.
    assign update_pulse = (update_mark == update_taken);

    always_ff @(posedge sequence_clock or negedge rst_n)
        if (!rst_n) update_mark <= 1'b0;
        else        update_mark <= update_taken ~^ update_set;

    reset_latch taken_latch (
        .gate_n (sequence_clock),
        .reset_n(rst_n),
        .d      (!update_mark),
        .q      (update_taken)
    );
endmodule
