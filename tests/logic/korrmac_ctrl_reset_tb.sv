`timescale 1ns/1ps

module korrmac_ctrl_reset_tb;

    // every input starts unknown
    logic       p1, p1e, p2, p2e, rst_n, sgn, decision;
    logic [2:0] mag;

    logic       top_gnd, top_sum, cfs_join, cfo_join, cf_tie, strobe, wake;
    logic [2:0] vin_sel, vcm_sel;

    logic [12:0] unknown = '0;

    korrmac_ctrl dut (
        .p1       (p1),
        .p1e      (p1e),
        .p2       (p2),
        .p2e      (p2e),
        .rst_n    (rst_n),
        .sgn      (sgn),
        .mag      (mag),
        .decision (decision),
        .top_gnd  (top_gnd),
        .top_sum  (top_sum),
        .vin_sel  (vin_sel),
        .vcm_sel  (vcm_sel),
        .cfs_join (cfs_join),
        .cfo_join (cfo_join),
        .cf_tie   (cf_tie),
        .strobe   (strobe),
        .wake     (wake)
    );

    function automatic string output_name(int bit_index);
        case (bit_index)
            12: return "top_gnd";
            11: return "top_sum";
            10: return "vin_sel[2]";
            9:  return "vin_sel[1]";
            8:  return "vin_sel[0]";
            7:  return "vcm_sel[2]";
            6:  return "vcm_sel[1]";
            5:  return "vcm_sel[0]";
            4:  return "cfs_join";
            3:  return "cfo_join";
            2:  return "cf_tie";
            1:  return "strobe";
            default: return "wake";
        endcase
    endfunction

    // record every output bit that is x or z, once each
    task automatic look(string step);
        logic [12:0] outputs;

        outputs = {top_gnd, top_sum, vin_sel, vcm_sel, cfs_join, cfo_join, cf_tie, strobe, wake};
        for (int bit_index = 0; bit_index < 13; bit_index++)
            if ($isunknown(outputs[bit_index]) && !unknown[bit_index]) begin
                unknown[bit_index] = 1'b1;
                $display("%s unknown at %0.1f ns, %s", output_name(bit_index), $realtime, step);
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

        // release 30 ns into a slot, then two frames and a few slots
        {sgn, mag} = 4'b1101;
        fork
            run_slot("in the slot of the release");
            #30 rst_n = 1;
        join
        repeat (19) begin
            run_slot("after the release");
            {sgn, mag} = {sgn, mag} + 4'd5;
            decision = !decision;
        end

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
