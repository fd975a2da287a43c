// =============================================================================
// wake_seq.sv : wake-up sequencer, shape calibration SAR and VALID
// =============================================================================
`timescale 1ns / 1ps

// sense : clk (comparator), calclk (timer), en, ready, dec (detector, 1 for e < 0)
// drive : valid, code[6:0], sel (u = 0, 0.5, 1), smp (same order), cmp, cal,
//         timer_on, run
module wake_seq (
    input  logic [4:0]  sense,
    output logic [17:0] drive
);

    logic clk, calclk, en, ready, dec;
    assign {dec, ready, en, calclk, clk} = sense;

    // EN or ready low clears at once
    logic clear_n;
    assign clear_n = en & ready;

    // ---------------------------------------------------------------------
    // Calibration state, one step is two timer periods
    // ---------------------------------------------------------------------
    logic [1:0] release_sync;
    logic       running, last, done;
    logic [2:0] decision;          // 0 to 6, bit 6 - decision on trial
    logic [1:0] step;              // tap step within a decision
    logic       half;              // 0 settles, 1 tracks the sample
    logic [6:0] code;

    logic       running_next, last_next, done_next, half_next;
    logic [2:0] decision_next;
    logic [1:0] step_next;
    logic [6:0] code_next;
    logic       compare_now;

    logic released, odd_decision;
    assign released     = release_sync[0];
    assign odd_decision = decision_next[0];

    assign compare_now = running & ((~half & step == 2'd0 & decision != 3'd0) | last);

    always_comb begin
        running_next  = running;
        last_next     = last;
        done_next     = done;
        half_next     = half;
        step_next     = step;
        decision_next = decision;
        code_next     = code;

        // keep or drop the bit on trial, then try the next one
        if (compare_now && last) begin
            code_next[3'd6 - decision] = dec;
        end else if (compare_now) begin
            code_next[3'd7 - decision] = dec;
            code_next[3'd6 - decision] = 1'b1;
        end

        if (running) begin
            if (last) begin
                running_next = 1'b0;
                last_next    = 1'b0;
                done_next    = 1'b1;
            end else if (!half) begin
                half_next = 1'b1;
            end else begin
                half_next = 1'b0;
                if (step != 2'd2) begin
                    step_next = step + 2'd1;
                end else if (decision != 3'd6) begin
                    step_next     = 2'd0;
                    decision_next = decision + 3'd1;
                end else begin
                    last_next = 1'b1;
                end
            end
        end else if (!done && released) begin
            running_next = 1'b1;
        end
    end

    // Outputs are registered from the next state, so the analog switches
    // never see a decoding glitch.
    logic [1:0] tap_next;
    logic [2:0] sel_next, smp_next;
    logic       cmp_next;

    always_comb begin
        tap_next = odd_decision ? 2'd2 - step_next : step_next;
        if (last_next)
            tap_next = 2'd2;
        sel_next = done_next ? 3'b000 : 3'b001 << tap_next;
        if (!running_next)
            sel_next = done_next ? 3'b000 : 3'b001;
        smp_next = (running_next & half_next & ~last_next) ? 3'b001 << tap_next : 3'b000;
        cmp_next = running_next & ((~half_next & step_next == 2'd0 & decision_next != 3'd0) | last_next);
    end

    logic [2:0] sel, smp;
    logic       cmp, cal, timer_on;

    always_ff @(posedge calclk or negedge clear_n) begin
        if (!clear_n) begin
            release_sync <= 2'b00;
            running      <= 1'b0;
            last         <= 1'b0;
            done         <= 1'b0;
            half         <= 1'b0;
            step         <= 2'd0;
            decision     <= 3'd0;
            code         <= 7'b1000000;
            sel          <= 3'b001;
            smp          <= 3'b000;
            cmp          <= 1'b0;
            cal          <= 1'b0;
            timer_on     <= 1'b1;
        end else begin
            release_sync <= {release_sync[0], 1'b1};
            running      <= running_next;
            last         <= last_next;
            done         <= done_next;
            half         <= half_next;
            step         <= step_next;
            decision     <= decision_next;
            code         <= code_next;
            sel          <= sel_next;
            smp          <= smp_next;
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

    assign drive = {done, timer_on, cal, cmp, smp, sel, code, valid};

endmodule
