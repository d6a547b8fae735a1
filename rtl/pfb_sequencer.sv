// Frame sequencer for the filter bank, clocked by the two clock phases.
module pfb_sequencer (
    input  logic        phi1, phi2, rst_n, test_en,
    input  logic [3:0]  test_sel,
    output logic [12:0] s_en,
    output logic        r_en, p1, ro_en, p2_en, f1_en, f2_en, valid
);

    logic [3:0] next_cycle;     // cycle of the next phi1 window
    logic       loaded;         // test select latched since reset
    logic       test_mode;
    logic [3:0] test_tap;
    logic       valid_phi1, valid_phi2;

    // COUNTER AND TEST LATCH
    // The counter stands still until the first rising phi1 after reset
    // has loaded the test latch, so the first frame's tap 0 enable is
    // computed from the inputs present at release, whichever phase the
    // release falls in. Cycle 0 then opens on the second rising phi1.
    always_ff @(posedge phi1 or negedge rst_n) begin
        if (!rst_n) begin
            next_cycle <= 4'd0;
            loaded     <= 1'b0;
            test_mode  <= 1'b0;
            test_tap   <= 4'd0;
            valid_phi1 <= 1'b0;
            f2_en      <= 1'b0;
        end else begin
            if (!loaded || next_cycle == 4'd15) begin
                test_mode <= test_en;
                test_tap  <= test_sel;
            end
            loaded <= 1'b1;
            if (loaded)
                next_cycle <= next_cycle + 4'd1;

            // phi2 enable of the cycle now opening
            f2_en <= next_cycle == 4'd14;

            // set in 15, cleared in 13
            valid_phi1 <= next_cycle == 4'd15 || (valid_phi1 && next_cycle != 4'd13);
        end
    end

    // PHI1 ENABLES
    always_ff @(posedge phi2 or negedge rst_n) begin
        if (!rst_n) begin
            s_en       <= '0;
            r_en       <= 1'b1;
            ro_en      <= 1'b0;
            f1_en      <= 1'b0;
            p2_en      <= 1'b0;
            // R with P1 clears every unit to VCM, so the first frame never
            // starts from the units' power-up charge
            p1         <= 1'b1;
            valid_phi2 <= 1'b0;
        end else begin
            for (int n = 0; n < 13; n++)
                s_en[n] <= loaded && next_cycle == n && (!test_mode || test_tap == n);
            r_en  <= next_cycle == 4'd15 || next_cycle <= 4'd11;
            ro_en <= next_cycle == 4'd13;
            f1_en <= next_cycle == 4'd14;
            p1    <= next_cycle >= 4'd13;

            // The half bridge is a level from phi2 of 12 to phi2 of 13, so
            // the halves settle over a whole cycle before they split.
            p2_en <= next_cycle == 4'd13;

            // low from phi2 of 12 to phi2 of 13
            valid_phi2 <= next_cycle != 4'd13;
        end
    end

    // The two halves never change together, so the AND cannot glitch.
    assign valid = valid_phi1 && valid_phi2;

endmodule
