`timescale 1ns/1ps

module korrmac_ctrl_tb;

    localparam realtime SLOT = 1000.0;

    // parts of a slot
    localparam int LEAD_GAP = 0;
    localparam int P1E_HIGH = 1;
    localparam int P1_TAIL  = 2;
    localparam int MID_GAP  = 3;
    localparam int P2E_HIGH = 4;
    localparam int P2_TAIL  = 5;
    localparam int END_GAP  = 6;

    localparam int OUTPUTS = 15;
    localparam int RELEASES = 7;

    function automatic realtime part_start(int part);
        case (part)
            LEAD_GAP: return 0.0;
            P1E_HIGH: return 50.0;
            P1_TAIL:  return 440.0;
            MID_GAP:  return 450.0;
            P2E_HIGH: return 500.0;
            P2_TAIL:  return 940.0;
            default:  return 950.0;
        endcase
    endfunction

    function automatic realtime part_end(int part);
        return part == END_GAP ? SLOT : part_start(part + 1);
    endfunction

    // timing table of the README, by part of the slot:
    // {top_gnd, top_sum, vin_sel and vcm_sel of a bit with mag set for sgn 0, the same for sgn 1}
    function automatic logic [5:0] slot_row(int part);
        case (part)
            LEAD_GAP: return 6'b10_00_00;
            P1E_HIGH: return 6'b10_10_01;
            P1_TAIL:  return 6'b00_10_01;
            MID_GAP:  return 6'b00_00_00;
            P2E_HIGH: return 6'b01_01_10;
            P2_TAIL:  return 6'b00_01_10;
            default:  return 6'b10_00_00;
        endcase
    endfunction

    // output vector, in the order of the cosim wrapper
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

    logic       p1 = 0, p1e = 0, p2 = 0, p2e = 0;
    logic       rst_n;
    logic       az = 0;
    logic       sgn = 0;
    logic [2:0] mag = 3'd0;
    logic       decision = 0;

    logic       top_gnd, top_sum, cfs_join, cfo_join, cf_tie, park, az_join, strobe, wake;
    logic [2:0] vin_sel, vcm_sel;

    korrmac_ctrl dut (
        .p1       (p1),
        .p1e      (p1e),
        .p2       (p2),
        .p2e      (p2e),
        .rst_n    (rst_n),
        .az       (az),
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
        .park     (park),
        .az_join  (az_join),
        .strobe   (strobe),
        .wake     (wake)
    );

    // model state
    // index counts slots from the first slot after rst_n rises, which is slot 0,
    // or slot R in the auto-zero mode. It is -1 from a release after the p1
    // rise of its slot until the next slot, and -2 while rst_n is low.
    int   index = -2;
    logic wake_model = 1'b0;

    int   failures = 0;
    int   checks = 0;
    bit   code_checked [2][2][16];
    int   wake_updates [2][2];
    int   slots_checked [2];
    bit   done = 0;

    function automatic int frame_slots();
        return az ? 9 : 8;
    endfunction

    // release points, ns into a slot, every one while p1 is low
    function automatic realtime release_at(int release_index);
        case (release_index)
            0: return 5.0;
            1: return 30.0;
            2: return 460.0;
            3: return 480.0;
            4: return 600.0;
            5: return 945.0;
            default: return 990.0;
        endcase
    endfunction

    // where rst_n falls again in the fourth frame: the slot, counted from the
    // start of the frame (slot R in the mode), and the time in it
    function automatic int assert_slot(bit mode, int release_index);
        if (!mode)
            case (release_index)
                0: return 3;
                1: return 0;
                2: return 7;
                3: return 0;
                4: return 5;
                5: return 2;
                default: return 6;
            endcase
        case (release_index)
            0: return 0;
            1: return 0;
            2: return 0;
            3: return 1;
            4: return 0;
            5: return 8;
            default: return 0;
        endcase
    endfunction

    function automatic realtime assert_at(bit mode, int release_index);
        if (!mode)
            case (release_index)
                0: return 300.0;
                1: return 445.0;
                2: return 960.0;
                3: return 20.0;
                4: return 720.0;
                5: return 520.0;
                default: return 947.0;
            endcase
        case (release_index)
            0: return 300.0;
            1: return 20.0;
            2: return 700.0;
            3: return 445.0;
            4: return 945.0;
            5: return 960.0;
            default: return 470.0;
        endcase
    endfunction

    function automatic string slot_name(int slot_index);
        int position;

        if (slot_index < 0)
            return slot_index == -1 ? "before the first slot" : "in reset";
        position = slot_index % frame_slots();
        if (az && position == 0)
            return "slot R";
        return $sformatf("slot %0d", az ? position - 1 : position);
    endfunction

    function automatic realtime slot_offset();
        return $realtime - SLOT * $floor($realtime / SLOT);
    endfunction

    function automatic int part_of(realtime offset);
        for (int part = LEAD_GAP; part < END_GAP; part++)
            if (offset < part_end(part))
                return part;
        return END_GAP;
    endfunction

    function automatic string part_name(int part);
        return $sformatf("%0.0f-%0.0f ns", part_start(part), part_end(part));
    endfunction

    function automatic logic [OUTPUTS-1:0] expected(int part);
        logic [5:0] row;
        logic [1:0] plate, top;
        logic [2:0] vin, vcm;
        logic       waiting, in_p1, in_slot_r, first_slot, tie, sum_join, park_model, az_model, strobe_model;
        int         tap;

        if (!rst_n)
            return {2'b10, 3'b000, 3'b111, 1'b1, 1'b0, 1'b1, !az, az, 1'b0, 1'b0};

        // before the first rise of p1 after the release
        waiting = index == -1 || (index == 0 && part == LEAD_GAP);

        // tap of the slot, -1 in slot R and before the first slot
        if (waiting)
            tap = -1;
        else
            tap = az ? index % 9 - 1 : index % 8;

        in_slot_r = az && !waiting && index % 9 == 0;
        in_p1 = part == P1E_HIGH || part == P1_TAIL;
        first_slot = !waiting && index % frame_slots() == 0;

        // top plates held on vss from the release to the first p1e, and through slot R
        row = slot_row(part);
        top = index == -1 || in_slot_r ? 2'b10 : row[5:4];

        // input plates by code, on vcm from p1 to p2 of slot R
        // In the mode the vin gates stay off from the release until slot 0.
        for (int b = 0; b < 3; b++) begin
            plate = !mag[b] ? 2'b01 : sgn ? row[1:0] : row[3:2];
            if (in_slot_r && part != LEAD_GAP && part != END_GAP)
                plate = 2'b01;
            if (az && (waiting || in_slot_r))
                plate[1] = 1'b0;
            vin[b] = plate[1];
            vcm[b] = plate[0];
        end

        if (az) begin
            tie = waiting || (in_slot_r && part != LEAD_GAP && part != END_GAP);
            sum_join = !(in_slot_r && part == P2_TAIL);
            park_model = in_slot_r && (in_p1 || part == MID_GAP);
            az_model = waiting || (in_slot_r && part == P2E_HIGH);
        end else begin
            tie = waiting || (tap == 0 && in_p1);
            sum_join = !(tap == 0 && part == P1_TAIL);
            park_model = tie;
            az_model = 1'b0;
        end

        strobe_model = (tap == 7 && part == END_GAP) ||
                       (first_slot && index >= frame_slots() && part == LEAD_GAP);

        return {top, vin, vcm, sum_join, !tie, tie, park_model, az_model, strobe_model, wake_model};
    endfunction

    task automatic check();
        logic [OUTPUTS-1:0] want, got;
        int                 part;
        int                 tap;

        part = part_of(slot_offset());
        want = expected(part);
        got = {top_gnd, top_sum, vin_sel, vcm_sel, cfs_join, cfo_join, cf_tie, park, az_join, strobe, wake};

        // codes reached on each phase of a tap slot
        tap = index < 0 ? -1 : az ? index % 9 - 1 : index % 8;
        if (rst_n && tap >= 0 && (part == P1E_HIGH || part == P2E_HIGH))
            code_checked[az][part == P2E_HIGH][{sgn, mag}] = 1;

        for (int bit_index = 0; bit_index < OUTPUTS; bit_index++) begin
            checks++;
            if (got[bit_index] !== want[bit_index]) begin
                failures++;
                if (failures <= 12)
                    $display("mismatch at %0.1f ns (az %b, %s, %s, code %s%0d): %s expected %b, got %b",
                             $realtime, az, slot_name(index), part_name(part), sgn ? "-" : "+", mag,
                             output_name(bit_index), want[bit_index], got[bit_index]);
            end
        end
    endtask

    task automatic wait_until(realtime when);
        if (when > $realtime)
            #(when - $realtime);
    endtask

    // phases and slot count
    initial
        forever begin
            if (rst_n) begin
                index++;
                slots_checked[az]++;
            end
            #50;
            p1 = 1;
            p1e = 1;
            if (rst_n && index >= frame_slots() && index % frame_slots() == 0) begin
                wake_model = decision;
                wake_updates[az][decision]++;
            end
            #390 p1e = 0;
            #10  p1 = 0;
            #50;
            p2 = 1;
            p2e = 1;
            #440 p2e = 0;
            #10  p2 = 0;
            #50;
        end

    // samples: just after the start, the middle and just before the end of every part
    initial begin : sampling
        realtime start;

        forever begin
            start = $realtime;
            for (int part = LEAD_GAP; part <= END_GAP; part++) begin
                wait_until(start + part_start(part) + 0.5);
                check();
                wait_until(start + (part_start(part) + part_end(part)) / 2 + 1.0);
                check();
                wait_until(start + part_end(part) - 0.5);
                check();
            end
            wait_until(start + SLOT);
        end
    end

    // code of every slot, 20 to 95 ns ahead of the rise of p1
    // The sequence steps by 7 modulo 16, so every signed code (zero with either
    // sign) comes once in 16 slots and moves to another slot of the frame each time.
    initial begin : coding
        realtime lead;
        int      number;

        number = 0;
        forever begin
            case (number % 4)
                0: lead = -45.0;
                1: lead = -15.0;
                2: lead = 12.0;
                default: lead = 30.0;
            endcase
            wait_until(number * SLOT + lead);
            {sgn, mag} = 4'((number * 7 + number / 16) % 16);
            number++;
            wait_until(number * SLOT - 50.0);
        end
    end

    // latch decision, moved at several points of every slot
    initial begin : deciding
        int      seed;
        realtime start;

        seed = 1789;
        forever begin
            start = $realtime;
            wait_until(start + 20.0);
            decision = $random(seed);
            wait_until(start + 100.0);
            decision = $random(seed);
            wait_until(start + 700.0);
            decision = $random(seed);
            wait_until(start + 960.0);
            decision = $random(seed);
            wait_until(start + SLOT);
        end
    end

    // releases and mid-frame resets, each release point in both modes
    // az moves only while rst_n is low, in the slot before the release.
    initial begin : resetting
        int slot;
        int first_slot;
        int failures_before;
        int release_index;
        bit mode;
        string slot_text;

        // a falling edge, which the asynchronous reset needs at time 0
        rst_n = 0;

        slot = 2;
        for (int run = 0; run < 2 * RELEASES; run++) begin
            release_index = run / 2;
            mode = run % 2;
            failures_before = failures;

            wait_until(slot * SLOT - 1000.0 + 300.0);
            az = mode;

            wait_until(slot * SLOT + release_at(release_index));
            index = release_at(release_index) < 50.0 ? 0 : -1;
            rst_n = 1;
            first_slot = release_at(release_index) < 50.0 ? slot : slot + 1;

            // three whole frames, then rst_n falls inside the fourth
            slot = first_slot + 3 * frame_slots() + assert_slot(mode, release_index);
            wait_until(slot * SLOT + assert_at(mode, release_index));
            rst_n = 0;
            index = -2;
            wake_model = 1'b0;
            #0.5 check();

            if (mode && assert_slot(mode, release_index) == 0)
                slot_text = "slot R";
            else
                slot_text = $sformatf("slot %0d", assert_slot(mode, release_index) - mode);
            $display("az %b: release at %0.0f ns into a slot, first slot at %0.0f ns, reset again in %s at %0.0f ns: %0d mismatches",
                     mode, release_at(release_index), first_slot * SLOT, slot_text,
                     assert_at(mode, release_index), failures - failures_before);

            slot += 2;
        end

        wait_until(slot * SLOT + 500.0);
        done = 1;
    end

    // reach of the bench itself
    initial begin
        wait (done);

        for (int mode = 0; mode < 2; mode++) begin
            for (int phase = 0; phase < 2; phase++)
                for (int code = 0; code < 16; code++)
                    if (!code_checked[mode][phase][code]) begin
                        failures++;
                        $display("bench: az %0d, code %s%0d never checked on p%0d", mode,
                                 code[3] ? "-" : "+", code[2:0], phase + 1);
                    end

            if (wake_updates[mode][0] == 0 || wake_updates[mode][1] == 0) begin
                failures++;
                $display("bench: az %0d, wake never took one of the two decisions", mode);
            end

            $display("az %0d: %0d slots run, wake took 0 at %0d frame starts and 1 at %0d", mode,
                     slots_checked[mode], wake_updates[mode][0], wake_updates[mode][1]);
        end

        $display("%0d output checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
