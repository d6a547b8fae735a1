`timescale 1ps / 1ps

module sequencer_check #(
    parameter int LANE = 0,
    parameter int WINDOW = 2000,
    parameter int GAP = 500
) (
    input  logic        phi1, phi2, rst_n, test_en,
    input  logic [3:0]  test_sel,
    input  logic [19:0] outputs,
    output int          slot,
    output int          checks, failures, unknowns
);

    `include "pfb_sequencer_lines.svh"

    // PHASE TABLE
    // Enable lines list the cycles of their window, cycle 0 first. Levels
    // list half-cycles, each opened by a rising phi1 (even) or phi2 (odd).
    localparam string R_CYCLES = "1111111111110001";
    localparam string RO_CYCLES = "0000000000000100";
    localparam string F1_CYCLES = "0000000000000010";
    localparam string F2_CYCLES = "0000000000000010";
    localparam string P1_HALVES = "00000000000000000000000001111110";
    localparam string P2_HALVES = "00000000000000000000000001100000";
    localparam string VALID_HALVES = "11111111111111111111111110000011";

    // Slots ahead of cycle 0 after a release
    localparam int HELD = -4;       // in reset, or released with no phase edge since
    localparam int RELEASED = -3;   // a rising phi2 came first
    localparam int LATCHED = -2;    // the first rising phi1 latched TEST_EN and TEST_SEL
    localparam int LEAD = -1;       // the phi2 half ahead of cycle 0

    bit active = 1'b0;              // set by the first reset
    bit clearing = 1'b0;            // P1 held from reset to the first rising phi2 after release
    bit armed = 1'b0;               // a cycle 15 since reset
    bit mode_test = 1'b0;
    int mode_sel = 0;
    logic [19:0] expected = 'x;     // the model's outputs, renewed at each of its steps

    initial begin
        slot = HELD;
        checks = 0;
        failures = 0;
        unknowns = 0;
    end

    function automatic bit [31:0] marked(input string marks);
        bit [31:0] value = '0;
        for (int i = 0; i < marks.len(); i++)
            value[i] = marks[i] == "1";
        return value;
    endfunction

    // string lookups are slow in Icarus, so the table is read once into vectors
    bit [31:0] r_marks, ro_marks, f1_marks, f2_marks, p1_marks, p2_marks, valid_marks;

    initial begin
        r_marks = marked(R_CYCLES);
        ro_marks = marked(RO_CYCLES);
        f1_marks = marked(F1_CYCLES);
        f2_marks = marked(F2_CYCLES);
        p1_marks = marked(P1_HALVES);
        p2_marks = marked(P2_HALVES);
        valid_marks = marked(VALID_HALVES);
    end

    function automatic bit listed(input bit [31:0] marks, input int index);
        return index >= 0 && marks[index];
    endfunction


    function automatic string position();
        if (slot == HELD)
            return "reset";
        if (slot < 0)
            return "start";
        return $sformatf("cycle %0d %s", slot / 2, slot % 2 == 0 ? "phi1" : "phi2");
    endfunction

    task automatic fail(input string what);
        failures++;
        if (failures <= 20)
            $display("FAIL lane %0d at %0t ps, %s: %s", LANE, $time, position(), what);
    endtask

    // REFERENCE MODEL
    function automatic logic [19:0] expected_outputs();
        logic [19:0] value = '0;
        int          phi1_cycle, phi2_cycle;
        if (slot == HELD) begin
            value[R] = 1'b1;
            value[P1] = 1'b1;
            return value;
        end

        // the phi1 window now open, or the next one during phi2
        phi1_cycle = slot < LEAD ? -1 : ((slot + 1) / 2) % 16;
        phi2_cycle = slot < 0 ? -1 : slot / 2;

        for (int n = 0; n < 13; n++)
            value[n] = phi1_cycle == n && (!mode_test || mode_sel == n);
        value[R] = phi1_cycle == -1 || listed(r_marks, phi1_cycle);
        value[RO] = listed(ro_marks, phi1_cycle);
        value[F1] = listed(f1_marks, phi1_cycle);
        value[F2] = listed(f2_marks, phi2_cycle);
        value[P1] = clearing || listed(p1_marks, slot);
        value[P2] = listed(p2_marks, slot);
        value[VALID] = armed && listed(valid_marks, slot);
        return value;
    endfunction

    task automatic latch_mode;
        mode_test = test_en;
        mode_sel = test_sel;
    endtask

    always @(negedge rst_n) begin
        active = 1'b1;
        slot = HELD;
        clearing = 1'b1;
        armed = 1'b0;
        expected = expected_outputs();
    end

    always @(posedge phi1) if (active && rst_n === 1'b1) begin
        case (slot)
            HELD, RELEASED: begin
                slot = LATCHED;
                latch_mode();
            end
            LEAD: slot = 0;
            default: slot = (slot + 1) % 32;
        endcase
        if (slot == 30) begin
            latch_mode();
            armed = 1'b1;
        end
        expected = expected_outputs();
    end

    always @(posedge phi2) if (active && rst_n === 1'b1) begin
        clearing = 1'b0;
        case (slot)
            HELD: slot = RELEASED;
            LATCHED: slot = LEAD;
            default: slot = slot + 1;
        endcase
        expected = expected_outputs();
    end

    // OUTPUT EDGES
    // A change is only noted here and judged at the next sample, because
    // the edge times of this step may not be recorded yet.
    time phi1_rise, phi2_rise, reset_fall, changed_at;
    bit  changed = 1'b0;

    always @(posedge phi1) phi1_rise = $time;
    always @(posedge phi2) phi2_rise = $time;
    always @(negedge rst_n) reset_fall = $time;
    always @(outputs) begin
        changed_at = $time;
        changed = 1'b1;
    end

    // COMPARISON
    task automatic compare;
        if (!active)
            return;

        if (changed) begin
            checks++;
            if (changed_at != phi1_rise && changed_at != phi2_rise && changed_at != reset_fall)
                fail($sformatf("outputs changed at %0t ps, away from a rising phase or reset", changed_at));
            changed = 1'b0;
        end

        // whole vectors first, because a loop over the lines at every sample is slow in Icarus
        checks += 20;
        if (outputs === expected)
            return;
        for (int line = 0; line < 20; line++) begin
            if (outputs[line] !== expected[line])
                fail($sformatf("%s is %b, expected %b", output_name(line), outputs[line], expected[line]));
            if ($isunknown(outputs[line]))
                unknowns++;
        end
    endtask

    // SAMPLES
    // just after every edge, and in the middle of every window and gap
    always @(phi1 or phi2 or rst_n) begin
        #1;
        compare();
    end

    always @(posedge phi1 or posedge phi2) begin
        #(WINDOW / 2);
        compare();
    end

    always @(negedge phi1 or negedge phi2) begin
        #(GAP / 2);
        compare();
    end

    // UNIT CHARGE
    // Each tap's units are DIRTY (power-up charge or a stale frame), CLEAN
    // (at VCM) or SAMPLED since the last read. A frame that VALID marks must
    // read no DIRTY unit.
    typedef enum {DIRTY, CLEAN, SAMPLED} unit_state;

    unit_state units [13];
    bit        window_clears = 1'b0;
    bit        dirty_read = 1'b0;
    string     dirty_taps;

    initial
        foreach (units[n])
            units[n] = DIRTY;

    always @(negedge rst_n) begin
        foreach (units[n])
            units[n] = DIRTY;
        dirty_read = 1'b0;
    end

    always @(posedge phi1) begin
        #1;
        window_clears = outputs[R] === 1'b1 && outputs[P1] === 1'b1;
    end

    // the sample is taken at the fall of phi1
    always @(negedge phi1) if (active) begin
        if (window_clears && outputs[R] === 1'b1 && outputs[P1] === 1'b1)
            foreach (units[n])
                units[n] = CLEAN;
        for (int n = 0; n < 13; n++)
            if (outputs[n] !== 1'b0)
                units[n] = outputs[n] === 1'b1 && outputs[P1] === 1'b0 ? SAMPLED : DIRTY;
    end

    always @(negedge phi2) if (active && outputs[F2] === 1'b1) begin
        dirty_taps = "";
        foreach (units[n])
            if (units[n] == DIRTY)
                dirty_taps = {dirty_taps, $sformatf(" %0d", n)};
        dirty_read = dirty_taps != "";
        foreach (units[n])
            units[n] = DIRTY;
    end

    always @(posedge outputs[VALID]) if (active) begin
        checks++;
        if (dirty_read)
            fail($sformatf("VALID marks a frame read with uncleared taps%s", dirty_taps));
        dirty_read = 1'b0;
    end

endmodule


module sequencer_lane #(
    parameter int LANE = 0,
    parameter int WINDOW = 2000,
    parameter int GAP = 500
) (
    input  logic       phi1, phi2, rst_n, test_en,
    input  logic [3:0] test_sel,
    output int         slot, checks, failures, unknowns
);

    logic [12:0] s_en;
    logic        r_en, p1, ro_en, p2_en, f1_en, f2_en, valid;

    pfb_sequencer dut (.*);

    sequencer_check #(.LANE(LANE), .WINDOW(WINDOW), .GAP(GAP)) check (
        .phi1, .phi2, .rst_n, .test_en, .test_sel,
        .outputs({valid, f2_en, f1_en, p2_en, ro_en, p1, r_en, s_en}),
        .slot, .checks, .failures, .unknowns
    );

endmodule


module tb_logic;

    localparam int PERIOD = 5000;
    localparam int WINDOW = 2000;
    localparam int GAP = 500;
    localparam int CYCLE_LIMIT = 20000;
    localparam int STARTUP_LANES = 8;
    localparam int LANES = STARTUP_LANES + 1;

    logic                     phi1 = 1'b0, phi2 = 1'b0;
    logic                     rst_n = 1'b1;
    logic [STARTUP_LANES-1:0] startup_rst_n = '1;
    logic                     test_en = 1'b1;
    logic [3:0]               test_sel = 4'd0;

    int slot [LANES];
    int checks [LANES];
    int failures [LANES];
    int unknowns [LANES];

    // LANES
    // Lane 0 carries the whole stimulus. The start-up lanes leave power-up at
    // other points of the cycle and then follow the same test inputs.
    sequencer_lane #(.LANE(0), .WINDOW(WINDOW), .GAP(GAP)) main_lane (
        .phi1, .phi2, .rst_n, .test_en, .test_sel,
        .slot(slot[0]), .checks(checks[0]), .failures(failures[0]), .unknowns(unknowns[0])
    );

    for (genvar i = 0; i < STARTUP_LANES; i++) begin : startup
        sequencer_lane #(.LANE(i + 1), .WINDOW(WINDOW), .GAP(GAP)) lane (
            .phi1, .phi2, .rst_n(startup_rst_n[i]), .test_en, .test_sel,
            .slot(slot[i + 1]), .checks(checks[i + 1]), .failures(failures[i + 1]),
            .unknowns(unknowns[i + 1])
        );

        // Each is held in reset over at least one whole phi1 window, then
        // released in test mode with select 0.
        initial begin
            #(PERIOD + i * PERIOD / STARTUP_LANES + 100);
            startup_rst_n[i] = 1'b0;
            #((2 + i) * PERIOD + 200);
            startup_rst_n[i] = 1'b1;
        end
    end

    // PHASES
    initial begin
        #(PERIOD);
        repeat (CYCLE_LIMIT) begin
            phi1 = 1'b1;
            #(WINDOW) phi1 = 1'b0;
            #(GAP) phi2 = 1'b1;
            #(WINDOW) phi2 = 1'b0;
            #(GAP);
        end
        $fatal(1, "stimulus did not end within %0d cycles", CYCLE_LIMIT);
    end

    // STIMULUS HELPERS
    int seed = 7;

    function automatic int pick(input int count);
        return $unsigned($random(seed)) % count;
    endfunction

    // An offset from the rising phi1 of a cycle. None falls on a phase edge,
    // and 4999 and 1 sit on either side of the next rising phi1.
    function automatic int any_offset();
        case (pick(13))
            0: return 1;
            1: return 500;
            2: return 1000;
            3: return 1999;
            4: return 2001;
            5: return 2250;
            6: return 2499;
            7: return 2501;
            8: return 3500;
            9: return 4499;
            10: return 4501;
            11: return 4750;
            default: return 4999;
        endcase
    endfunction

    // to 1 ps after the rising edge that opens the half-cycle
    task automatic wait_slot(input int target);
        for (int step = 0; step < 80; step++) begin
            @(posedge phi1 or posedge phi2);
            #1;
            if (slot[0] == target)
                return;
        end
        $fatal(1, "lane 0 never reached half-cycle %0d", target);
    endtask

    task automatic at_offset(input int cycle, input int offset);
        wait_slot(2 * cycle);
        #(offset - 1);
    endtask

    task automatic set_test(input bit enable, input int sel);
        test_en = enable;
        test_sel = sel[3:0];
    endtask

    // LANE 0
    initial begin
        // power-up, reset with the phases still idle
        #100 rst_n = 1'b0;
        #(4 * PERIOD) rst_n = 1'b1;

        // start-up lanes read their first frames in test mode
        repeat (3) wait_slot(30);

        // NORMAL FRAMES
        at_offset(6, 1000);
        set_test(1'b0, 0);
        repeat (3) wait_slot(30);

        // EVERY TEST SELECT
        for (int sel = 0; sel < 16; sel++) begin
            at_offset(6, 3500);
            set_test(1'b1, sel);
        end
        at_offset(6, 3500);
        set_test(1'b0, 9);
        at_offset(6, 3500);
        set_test(1'b0, 0);
        wait_slot(30);

        // TEST INPUTS CHANGING IN EVERY CYCLE
        for (int frame = 0; frame < 24; frame++)
            for (int cycle = 0; cycle < 16; cycle++) begin
                at_offset(cycle, any_offset());
                set_test(pick(3) != 0, pick(16));
            end

        // RESET IN EVERY CYCLE
        // The release comes at least one whole phi1 window after the assertion,
        // which the clearing of the units relies on.
        for (int cycle = 0; cycle < 16; cycle++)
            for (int place = 0; place < 4; place++) begin
                at_offset(cycle, 1000 + place * 1250);
                rst_n = 1'b0;
                set_test(cycle % 4 != 3, pick(16));
                repeat (2 + pick(2)) @(posedge phi1);
                #(any_offset());
                rst_n = 1'b1;
                wait_slot(30);
            end

        // SHORT RESET PULSES
        // in normal mode, so the units need no clearing
        set_test(1'b0, 0);
        wait_slot(30);
        for (int cycle = 0; cycle < 16; cycle += 3) begin
            at_offset(cycle, 2100);
            rst_n = 1'b0;
            #(cycle % 2 == 0 ? 300 : 2450);
            rst_n = 1'b1;
            wait_slot(30);
        end

        // FINAL NORMAL FRAMES
        repeat (2) wait_slot(30);
        #(PERIOD);
        report();
        $finish;
    end

    task automatic report;
        int total_checks = 0, total_failures = 0, total_unknowns = 0;
        for (int lane = 0; lane < LANES; lane++) begin
            if (checks[lane] == 0)
                $fatal(1, "lane %0d made no check", lane);
            total_checks += checks[lane];
            total_failures += failures[lane];
            total_unknowns += unknowns[lane];
        end
        $display("logic summary: %0d checks, %0d failures, %0d unknown outputs",
                 total_checks, total_failures, total_unknowns);
    endtask

endmodule
