`timescale 1ps / 1ps

module tb_pfb_sequencer;

    localparam int PERIOD = 5000;
    localparam int HIGH = 2000;
    localparam int GAP = 500;

    `include "pfb_sequencer_lines.svh"
    localparam logic [19:0] PHI2_ENABLES = 20'h4_0000;  // f2_en

    logic        phi1 = 1'b0, phi2 = 1'b0;
    logic        rst_n, test_en = 1'b0;
    logic [3:0]  test_sel = 4'd0;
    logic [12:0] s_en;
    logic        r_en, p1, ro_en, p2_en, f1_en, f2_en, valid;

    pfb_sequencer dut (.*);

    wire [19:0] outputs = {valid, f2_en, f1_en, p2_en, ro_en, p1, r_en, s_en};

    int passed = 0, failed = 0;


    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            if (failed <= 30)
                $display("FAIL at %0t ps: %s", $time, what);
        end
    endtask

    // PHASES
    initial begin
        #(PERIOD);
        forever begin
            phi1 = 1'b1;
            #(HIGH) phi1 = 1'b0;
            #(GAP) phi2 = 1'b1;
            #(HIGH) phi2 = 1'b0;
            #(GAP);
        end
    end

    // REFERENCE
    // cycle is -2 in reset and in the cycle of release, -1 in the cycle
    // before the first frame
    int       cycle = -2;
    int       frame = -1;
    int       rises_since_release = 0;
    bit       seen_cycle15 = 1'b0;
    bit       frame_complete = 1'b0;
    bit       clearing = 1'b0;        // P1 held on from reset to the first rising phi2 after release
    bit       mode_test = 1'b0, next_mode_test = 1'b0;
    int       mode_sel = 0, next_mode_sel = 0;
    bit [12:0] taps_fired [0:15];
    int       tap_order [$];

    function automatic bit [12:0] expected_taps(input bit test, input int sel);
        if (!test)
            return 13'h1fff;
        if (sel <= 12)
            return 13'd1 << sel;
        return 13'd0;
    endfunction

    function automatic logic [19:0] phi1_pattern(input int k, input bit test, input int sel);
        logic [19:0] value = '0;
        if (k < 0) begin
            value[R] = 1'b1;
            return value;
        end
        if (k <= 12)
            value[12:0] = expected_taps(test, sel) & (13'd1 << k);
        value[R] = k == 15 || k <= 11;
        value[RO] = k == 13;
        value[F1] = k == 14;
        return value;
    endfunction

    function automatic logic [19:0] phi2_pattern(input int k);
        logic [19:0] value = '0;
        value[F2] = k == 14;
        return value;
    endfunction

    function automatic logic [19:0] level_pattern(input int k, input bit in_phi2, input bit after15);
        logic [19:0] value = '0;
        if (k < 0) begin
            value[P1] = clearing;
            return value;
        end
        value[P1] = in_phi2 ? (k >= 12 && k <= 14) : k >= 13;
        value[P2] = in_phi2 ? k == 12 : k == 13;
        value[VALID] = after15 && (k == 15 || k <= (in_phi2 ? 11 : 12));
        return value;
    endfunction

    task automatic finish_frame;
        bit [12:0] expected = expected_taps(mode_test, mode_sel);
        string     fired_text = "", expected_text = "";
        taps_fired[frame] = 13'd0;
        foreach (tap_order[i]) begin
            taps_fired[frame][tap_order[i]] = 1'b1;
            fired_text = {fired_text, $sformatf(" %0d", tap_order[i])};
        end
        for (int n = 0; n < 13; n++)
            if (expected[n])
                expected_text = {expected_text, $sformatf(" %0d", n)};
        check(fired_text == expected_text,
              $sformatf("frame %0d fired taps%s, expected%s", frame, fired_text, expected_text));
    endtask

    always @(posedge phi2) if (rst_n) clearing = 1'b0;

    always @(negedge rst_n) begin
        clearing = 1'b1;
        cycle = -2;
        rises_since_release = 0;
        seen_cycle15 = 1'b0;
        frame_complete = 1'b0;
        tap_order.delete();
    end

    always @(posedge phi1) if (rst_n) begin
        rises_since_release++;
        if (rises_since_release == 1) begin
            cycle = -1;
        end else begin
            cycle = rises_since_release == 2 ? 0 : (cycle + 1) % 16;
            if (cycle == 0) begin
                if (frame_complete)
                    finish_frame();
                frame++;
                frame_complete = 1'b0;
                tap_order.delete();
                mode_test = next_mode_test;
                mode_sel = next_mode_sel;
            end
            if (cycle == 15) begin
                seen_cycle15 = 1'b1;
                frame_complete = 1'b1;
            end
        end
    end

    // WINDOW SAMPLES
    // Mid phi1 checks the phi1 enables of this cycle and the phi2 enables
    // registered on its rising edge, mid phi2 checks the phi1 enables
    // registered for the next cycle.
    always @(posedge phi1) begin
        logic [19:0] expected;
        #(HIGH / 2);
        expected = phi1_pattern(cycle, mode_test, mode_sel) | phi2_pattern(cycle)
                 | level_pattern(cycle, 1'b0, seen_cycle15);
        check(!$isunknown(outputs), $sformatf("unknown output %b", outputs));
        for (int i = 0; i < 20; i++)
            check(outputs[i] === expected[i],
                  $sformatf("cycle %0d phi1: %s is %b, expected %b",
                            cycle, output_name(i), outputs[i], expected[i]));
        if (cycle >= 0)
            for (int n = 0; n < 13; n++)
                if (s_en[n])
                    tap_order.push_back(n);
    end

    always @(posedge phi2) begin
        logic [19:0] expected;
        int          next_cycle;
        bit          next_test;
        int          next_sel;
        #(HIGH / 2);
        next_cycle = cycle < -1 ? -2 : (cycle + 1) % 16;
        next_test = cycle == 15 || cycle == -1 ? next_mode_test : mode_test;
        next_sel = cycle == 15 || cycle == -1 ? next_mode_sel : mode_sel;
        expected = phi1_pattern(next_cycle, next_test, next_sel) | phi2_pattern(cycle)
                 | level_pattern(cycle, 1'b1, seen_cycle15);
        check(!$isunknown(outputs), $sformatf("unknown output %b", outputs));
        for (int i = 0; i < 20; i++)
            check(outputs[i] === expected[i],
                  $sformatf("cycle %0d phi2: %s is %b, expected %b",
                            cycle, output_name(i), outputs[i], expected[i]));
    end

    // REGISTERING EDGES
    time last_phi1_rise = -1, last_phi2_rise = -1, last_reset = 0;
    logic [19:0] previous_outputs;

    always @(posedge phi1) last_phi1_rise = $time;
    always @(posedge phi2) last_phi2_rise = $time;
    always @(negedge rst_n) last_reset = $time;

    always @(phi1 or phi2) begin
        #1;
        check(!$isunknown(outputs), $sformatf("unknown output %b after a phase edge", outputs));
    end

    always @(outputs) begin
        logic [19:0] changed;
        changed = outputs ^ previous_outputs;
        previous_outputs = outputs;
        if ($time != last_reset)
            check(!$isunknown(outputs), $sformatf("unknown output %b", outputs));
        for (int i = 0; i < 20; i++) begin
            time edge_time;
            if (changed[i] !== 1'b1 || $time == last_reset)
                continue;
            if (PHI2_ENABLES[i] || (i == VALID && outputs[i]))
                edge_time = last_phi1_rise;
            else
                edge_time = last_phi2_rise;
            check($time == edge_time,
                  $sformatf("%s changed away from its registering edge", output_name(i)));
        end
    end

    // STIMULUS
    task automatic wait_for(input int target_frame, input int target_cycle);
        do begin
            @(posedge phi1);
            #1;
        end while (!(frame == target_frame && cycle == target_cycle));
        #(HIGH / 2 - 1);
    endtask

    task automatic set_test(input bit enable, input int sel);
        test_en = enable;
        test_sel = sel[3:0];
        next_mode_test = enable;
        next_mode_sel = sel;
    endtask

    initial begin
        #100 rst_n = 1'b0;
        previous_outputs = outputs;
        #1;
        check(outputs === 20'h0_6000, $sformatf("reset gives %b, expected r_en and p1", outputs));
        repeat (3) @(posedge phi1);

        // release inside phi1, before a rising phi2
        #(HIGH / 2) rst_n = 1'b1;

        // select steps 13, 0, 1 from normal mode, set in mid-frame
        wait_for(1, 6);
        set_test(1'b1, 13);
        wait_for(2, 6);
        set_test(1'b1, 0);
        wait_for(3, 6);
        set_test(1'b1, 1);
        wait_for(4, 6);
        set_test(1'b0, 0);

        // reset in mid-frame, test inputs set while reset is low
        wait_for(5, 7);
        #300 rst_n = 1'b0;
        #1;
        check(outputs === 20'h0_6000, $sformatf("reset gives %b, expected r_en and p1", outputs));
        set_test(1'b1, 5);
        repeat (3) @(posedge phi2);

        // release inside phi2, before a rising phi1
        #(HIGH / 2) rst_n = 1'b1;
        wait_for(6, 6);
        set_test(1'b0, 0);
        wait_for(8, 1);

        // TEST SELECT STEPS
        check(taps_fired[2] == 13'd0, $sformatf("select 13 frame fired taps %b", taps_fired[2]));
        check(taps_fired[3] == 13'd1, $sformatf("select 0 frame fired taps %b", taps_fired[3]));
        check(taps_fired[4] == 13'd2, $sformatf("select 1 frame fired taps %b", taps_fired[4]));
        check(taps_fired[1] == 13'h1fff && taps_fired[6] == 13'h20 && taps_fired[7] == 13'h1fff,
              "normal frames around the steps and the first frame after reset");

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "pfb_sequencer test failed");
        $finish;
    end

endmodule
