`timescale 1ns/1ps

module korrmac_ctrl (
    input  logic       p1,
    input  logic       p1e,
    input  logic       p2,
    input  logic       p2e,
    input  logic       rst_n,
    input  logic       az,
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
    output logic       park,
    output logic       az_join,
    output logic       strobe,
    output logic       wake
);

    logic [3:0] slot;
    logic       reset_slot;
    logic       running;
    logic       reset_window;
    logic       strobed;
    logic       cfs_release;
    logic       ground_set;
    logic       ground_clear;
    logic       ground_hold;
    logic       az_release;
    logic       az_settled;
    logic       tie;
    logic       plates_held;
    logic       plates_parked;

    // tap counter
    // It resets to 7 so that the first rise of p1 after rst_n opens slot 0,
    // or the reset slot R (8) in the auto-zero mode, which runs R, 0 .. 7.
    always_ff @(posedge p1 or negedge rst_n)
        if (!rst_n)
            slot <= 4'd7;
        else if (slot == 4'd7)
            slot <= az ? 4'd8 : 4'd0;
        else if (slot == 4'd8)
            slot <= 4'd0;
        else
            slot <= slot + 4'd1;

    // slot R is the only count with its top bit set, so this is a register output
    assign reset_slot = slot[3];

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
            reset_window <= slot == 4'd7;

    always_ff @(negedge p2 or negedge rst_n)
        if (!rst_n)
            strobed <= 1'b0;
        else
            strobed <= running && slot == 4'd7;

    // summing plate release, from p1e of slot 0 to p1e of slot 1
    // It is clocked by the fall of p1e rather than decoded from p1 and p1e,
    // which would glitch at the rise of p1 whenever p1e arrives late.
    always_ff @(negedge p1e or negedge rst_n)
        if (!rst_n)
            cfs_release <= 1'b0;
        else
            cfs_release <= reset_window;

    // auto-zero release and park release in slot R
    // The release of the summing node follows the fall of p2e, after the az
    // switch has opened. The park opens at the rise of p2, one register
    // after the edge, so that no product with p2 can glitch at its fall.
    always_ff @(negedge p2e or negedge rst_n)
        if (!rst_n)
            az_release <= 1'b0;
        else
            az_release <= reset_slot;

    always_ff @(posedge p2 or negedge rst_n)
        if (!rst_n)
            az_settled <= 1'b0;
        else
            az_settled <= reset_slot;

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
    assign top_gnd = p1e || ground_hold || !rst_n || reset_slot;
    assign top_sum = p2e && !ground_hold && rst_n && !reset_slot;

    // input plates, phases swapped for a negative code
    // In the mode the plates of slot R are parked on vcm from the rise of p1
    // to the fall of p2, and take the code again in the gap before slot 0.
    // Both terms come from the reset window, which moves at the fall of p2,
    // because the counter moves on the p1 edge itself and would let vin
    // pulse at the rise of p1 in slot R and make with the break of vcm in
    // slot 0.
    assign plates_held   = az && reset_window;
    assign plates_parked = plates_held && (p1 || reset_slot);

    always_comb
        for (int b = 0; b < 3; b++) begin
            vin_sel[b] = rst_n && !plates_held && mag[b] && (sgn ? p2 : p1);
            vcm_sel[b] = !rst_n || plates_parked || !mag[b] || (sgn ? p1 : p2);
        end

    // feedback capacitor reset
    // The ties are held from rst_n through p1 of the first slot 0, or through
    // the whole of the first slot R in the auto-zero mode. p1 stays in the
    // mode's term to cover the first rise of p1, where running and the
    // counter change together.
    assign tie      = p1 || (az && reset_slot);
    assign cf_tie   = reset_window && (tie || !running);
    assign cfo_join = !cf_tie;
    assign cfs_join = az ? !(reset_window && az_release && p2)
                         : !(reset_window && cfs_release && p1);

    // park and az switch
    // Without the mode the park is the tie. In the mode the az loop runs while
    // rst_n is low and until the first slot R, and in p2e of every slot R.
    assign park    = az ? running && reset_slot && !az_settled : cf_tie;
    assign az_join = az && (!running || (reset_slot && p2e));

    // latch strobe, in the gap after p2 of slot 7
    assign strobe = strobed && slot == 4'd7;

endmodule
