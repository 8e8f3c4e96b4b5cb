`timescale 1ns/1ps

module korrmac_ctrl_reset_tb;

    // every input starts unknown, and az is tied on each copy as on a chip
    logic       p1, p1e, p2, p2e, rst_n, sgn, decision;
    logic [2:0] mag;

    logic [1:0] top_gnd, top_sum, cfs_join, cfo_join, cf_tie, park, az_join, strobe, wake;
    logic [1:0][2:0] vin_sel, vcm_sel;

    logic [29:0] unknown = '0;

    for (genvar mode = 0; mode < 2; mode++) begin : copy
        korrmac_ctrl dut (
            .p1       (p1),
            .p1e      (p1e),
            .p2       (p2),
            .p2e      (p2e),
            .rst_n    (rst_n),
            .az       (1'(mode)),
            .sgn      (sgn),
            .mag      (mag),
            .decision (decision),
            .top_gnd  (top_gnd[mode]),
            .top_sum  (top_sum[mode]),
            .vin_sel  (vin_sel[mode]),
            .vcm_sel  (vcm_sel[mode]),
            .cfs_join (cfs_join[mode]),
            .cfo_join (cfo_join[mode]),
            .cf_tie   (cf_tie[mode]),
            .park     (park[mode]),
            .az_join  (az_join[mode]),
            .strobe   (strobe[mode]),
            .wake     (wake[mode])
        );
    end

    function automatic string output_name(int bit_index);
        case (bit_index)
            14: return "top_gnd";
            13: return "top_sum";
            12: return "vin_sel[2]";
            11: return "vin_sel[1]";
            10: return "vin_sel[0]";
            9:  return "vcm_sel[2]";
            8:  return "vcm_sel[1]";
            7:  return "vcm_sel[0]";
            6:  return "cfs_join";
            5:  return "cfo_join";
            4:  return "cf_tie";
            3:  return "park";
            2:  return "az_join";
            1:  return "strobe";
            default: return "wake";
        endcase
    endfunction

    // record every output bit that is x or z, once each in each mode
    task automatic look(string step);
        logic [29:0] outputs;

        for (int mode = 0; mode < 2; mode++)
            outputs[15*mode +: 15] = {top_gnd[mode], top_sum[mode], vin_sel[mode], vcm_sel[mode],
                                      cfs_join[mode], cfo_join[mode], cf_tie[mode], park[mode],
                                      az_join[mode], strobe[mode], wake[mode]};
        for (int bit_index = 0; bit_index < 30; bit_index++)
            if ($isunknown(outputs[bit_index]) && !unknown[bit_index]) begin
                unknown[bit_index] = 1'b1;
                $display("az %0d: %s unknown at %0.1f ns, %s", bit_index / 15,
                         output_name(bit_index % 15), $realtime, step);
            end
    endtask

    // one slot of phases, looking at the outputs in every part
    task automatic run_slot(string step);
        #25  look(step);
        #25  p1 = 1; p1e = 1;
        #195 look(step);
        #195 p1e = 0;
        #5   look(step);
        #5   p1 = 0;
        #25  look(step);
        #25  p2 = 1; p2e = 1;
        #220 look(step);
        #220 p2e = 0;
        #5   look(step);
        #5   p2 = 0;
        #25  look(step);
        #25;
    endtask

    initial begin
        #10 rst_n = 0;
        #10 look("in reset with every other input unknown");

        // known inputs while rst_n is still low
        #80 {p1, p1e, p2, p2e, sgn, mag, decision} = '0;
        #10 look("in reset with known inputs");
        run_slot("in reset with the phases running");

        // release 30 ns into a slot, then three frames of nine slots
        {sgn, mag} = 4'b1101;
        fork
            run_slot("in the slot of the release");
            #30 rst_n = 1;
        join
        repeat (28) begin
            run_slot("after the release");
            {sgn, mag} = {sgn, mag} + 4'd5;
            decision = !decision;
        end

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
