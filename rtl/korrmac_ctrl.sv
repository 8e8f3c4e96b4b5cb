`timescale 1ns/1ps

module korrmac_ctrl (
    input  logic       p1,
    input  logic       p1e,
    input  logic       p2,
    input  logic       p2e,
    input  logic       rst_n,
    input  logic       sgn,
    input  logic [2:0] mag,
    input  logic       decision,
    output logic       top_gnd,
    output logic       top_sum,
    output logic [2:0] vin_sel,
    output logic [2:0] vcm_sel,
    output logic       cfs_join,
    output logic       cfo_join,
    output logic       cf_tie,
    output logic       strobe,
    output logic       wake
);

    logic [2:0] slot;
    logic       running;
    logic       reset_window;
    logic       strobed;
    logic       cfs_release;
    logic       ground_set;
    logic       ground_clear;
    logic       ground_hold;

    // tap counter
    // It resets to 7 so that the first rise of p1 after rst_n opens slot 0.
    always_ff @(posedge p1 or negedge rst_n)
        if (!rst_n)
            slot <= 3'd7;
        else
            slot <= slot + 3'd1;

    // low until the first slot 0 opens
    always_ff @(posedge p1 or negedge rst_n)
        if (!rst_n)
            running <= 1'b0;
        else
            running <= 1'b1;

    // reset window and strobe flag, from p2 of slot 7 to p2 of slot 0
    // Both are clocked by the fall of p2, so they change only while p1 is low
    // and their products with p1 or with the counter cannot glitch, which a
    // decode of the counter at the rise of p1 would. The strobe flag also
    // waits for the first slot 0, because rst_n may rise during p2 while the
    // counter still holds 7.
    always_ff @(negedge p2 or negedge rst_n)
        if (!rst_n)
            reset_window <= 1'b1;
        else
            reset_window <= slot == 3'd7;

    always_ff @(negedge p2 or negedge rst_n)
        if (!rst_n)
            strobed <= 1'b0;
        else
            strobed <= running && slot == 3'd7;

    // summing plate release, from p1e of slot 0 to p1e of slot 1
    // It is clocked by the fall of p1e rather than decoded from p1 and p1e,
    // which would glitch at the rise of p1 whenever p1e arrives late.
    always_ff @(negedge p1e or negedge rst_n)
        if (!rst_n)
            cfs_release <= 1'b0;
        else
            cfs_release <= reset_window;

    // decision of the last frame
    always_ff @(posedge p1 or negedge rst_n)
        if (!rst_n)
            wake <= 1'b0;
        else if (strobed)
            wake <= decision;

    // top plate hold, from the fall of p2 to the rise of p1e
    // The input plates change code in this gap, and a top plate left floating
    // can be pulled below vss and leak the summing node through its off switch.
    // Each flop moves on its own edge, so only one input of the xor changes at
    // a time. Both reset to a held plate, and the set flop loads its reset
    // value if the release meets the fall of p2.
    always_ff @(negedge p2 or negedge rst_n)
        if (!rst_n)
            ground_set <= 1'b1;
        else
            ground_set <= !ground_clear;

    always_ff @(posedge p1e or negedge rst_n)
        if (!rst_n)
            ground_clear <= 1'b0;
        else
            ground_clear <= ground_set;

    assign ground_hold = ground_set ^ ground_clear;

    // top plates
    // p1e rises ahead of the hold's fall, so top_gnd has no gap there. top_sum
    // waits for the hold to clear, which it has not after a release during p2e.
    assign top_gnd = p1e || ground_hold || !rst_n;
    assign top_sum = p2e && !ground_hold && rst_n;

    // input plates, phases swapped for a negative code
    always_comb
        for (int b = 0; b < 3; b++) begin
            vin_sel[b] = rst_n && mag[b] && (sgn ? p2 : p1);
            vcm_sel[b] = !rst_n || !mag[b] || (sgn ? p1 : p2);
        end

    // feedback capacitor reset
    // The ties are held from rst_n through p1 of the first slot 0.
    assign cf_tie   = reset_window && (p1 || !running);
    assign cfo_join = !cf_tie;
    assign cfs_join = !(reset_window && cfs_release && p1);

    // latch strobe, in the gap after p2 of slot 7
    assign strobe = strobed && slot == 3'd7;

endmodule
