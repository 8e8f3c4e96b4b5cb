`timescale 1ns/1ps

// ngspice d_cosim maps the first bit of each bracketed vector to the most
// significant bit of the port, so both vectors are packed in the order of
// the subcircuit's pins.
module korrmac_ctrl_cosim (
    input  logic [10:0] pins_in,
    output logic [14:0] pins_out
);

    logic       p1, p1e, p2, p2e, rst_n, az, sgn, decision;
    logic [2:0] mag;
    logic       top_gnd, top_sum, cfs_join, cfo_join, cf_tie, park, az_join, strobe, wake;
    logic [2:0] vin_sel, vcm_sel;

    assign {p1, p1e, p2, p2e, rst_n, az, sgn, mag, decision} = pins_in;

    assign pins_out = {top_gnd, top_sum, vin_sel, vcm_sel,
                       cfs_join, cfo_join, cf_tie, park, az_join, strobe, wake};

    korrmac_ctrl ctrl (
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

endmodule
