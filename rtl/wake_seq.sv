// =============================================================================
// wake_seq.sv : wake-up sequencer, shape calibration SAR and VALID
// =============================================================================
`timescale 1ns / 1ps

// sense : clk (comparator), calclk (timer), en, ready, dec (detector, 1 for e < 0)
// drive : valid, code[6:0], sel (u = 0, 0.5, 1), cmp, cal, timer_on, run
module wake_seq (
    input  logic [4:0]  sense,
    output logic [14:0] drive
);

    logic clk, calclk, en, ready, dec;
    assign {dec, ready, en, calclk, clk} = sense;

    // EN or ready low clears at once
    logic clear_n;
    assign clear_n = en & ready;

    // ---------------------------------------------------------------------
    // Calibration steps, one timer period each
    // ---------------------------------------------------------------------
    // A decision is three tap steps and a compare step. The detector tracks
    // the selected tap in the low half of a tap step, so the sample is taken
    // on the rising edge that ends the step.
    logic [1:0] release_sync;
    logic       running, done;
    logic [2:0] decision;          // 0 to 6, bit 6 - decision on trial
    logic [1:0] step;              // 0 to 2 taps, 3 compare
    logic [6:0] code;

    logic       running_next, done_next;
    logic [2:0] decision_next;
    logic [1:0] step_next;
    logic [6:0] code_next;
    logic       released, compare_now, last_decision;

    assign released      = release_sync[1];
    assign compare_now   = running & (step == 2'd3);
    assign last_decision = decision == 3'd6;

    always_comb begin
        running_next  = running;
        done_next     = done;
        step_next     = step;
        decision_next = decision;
        code_next     = code;

        if (running) begin
            step_next = step + 2'd1;
            if (compare_now) begin
                // keep or drop the bit on trial, then try the next one
                code_next[3'd6 - decision] = dec;
                if (last_decision) begin
                    running_next = 1'b0;
                    done_next    = 1'b1;
                end else begin
                    code_next[3'd5 - decision] = 1'b1;
                    decision_next = decision + 3'd1;
                end
            end
        end else if (!done && released) begin
            running_next = 1'b1;
        end
    end

    // Taps run V_H, V_M, V_L, then back, so a decision starts on the tap the
    // last one ended on. Outputs are registered from the next state, so the
    // analog switches never see a decoding glitch.
    logic       odd_decision;
    logic [1:0] tap_next;
    logic [2:0] sel_next;
    logic       cmp_next;

    assign odd_decision = decision_next[0];

    always_comb begin
        if (step_next == 2'd3)
            tap_next = odd_decision ? 2'd0 : 2'd2;
        else
            tap_next = odd_decision ? 2'd2 - step_next : step_next;
        sel_next = done_next ? 3'b000 : 3'b001 << tap_next;
        if (!running_next && !done_next)
            sel_next = 3'b001;
        cmp_next = running_next & (step_next == 2'd3);
    end

    logic [2:0] sel;
    logic       cmp, cal, timer_on;

    always_ff @(posedge calclk or negedge clear_n) begin
        if (!clear_n) begin
            release_sync <= 2'b00;
            running      <= 1'b0;
            done         <= 1'b0;
            step         <= 2'd0;
            decision     <= 3'd0;
            code         <= 7'b1000000;
            sel          <= 3'b001;
            cmp          <= 1'b0;
            cal          <= 1'b0;
            timer_on     <= 1'b1;
        end else begin
            release_sync <= {release_sync[0], 1'b1};
            running      <= running_next;
            done         <= done_next;
            step         <= step_next;
            decision     <= decision_next;
            code         <= code_next;
            sel          <= sel_next;
            cmp          <= cmp_next;
            cal          <= ~done_next;
            timer_on     <= ~done_next;
        end
    end

    // ---------------------------------------------------------------------
    // VALID on the comparator edge that ends the first ramp after release
    // ---------------------------------------------------------------------
    logic valid;

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n)
            valid <= 1'b0;
        else if (done)
            valid <= 1'b1;
    end

    assign drive = {done, timer_on, cal, cmp, sel, code, valid};

endmodule
