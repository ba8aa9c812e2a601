// Single-vector wrapper of odila_ctrl for the ngspice d_cosim model.

`timescale 1ns / 1ps

module odila_ctrl_cosim (
    input  logic [5:0]  pins_in,  // clk en cal_en vsel cmp limit
    output logic [14:0] pins_out  // t0 t1 t2 t3 t4_n cal_n on ss strobe ready rel0 rel1 rel2 rel3 lvl
);

    logic [4:0] trim;
    logic       cal;
    logic       on;
    logic       ss;
    logic       strobe;
    logic       ready;
    logic [3:0] release_step;
    logic       lvl;

    odila_ctrl ctrl (
        .clk          (pins_in[5]),
        .en           (pins_in[4]),
        .cal_en       (pins_in[3]),
        .vsel         (pins_in[2]),
        .cmp          (pins_in[1]),
        .limit        (pins_in[0]),
        .trim         (trim),
        .cal          (cal),
        .on           (on),
        .ss           (ss),
        .strobe       (strobe),
        .ready        (ready),
        .release_step (release_step),
        .lvl          (lvl)
    );

    // d_cosim holds every output low until Icarus first runs, which includes
    // the DC operating point. t4 and cal reset high, so they leave inverted
    // and the output cells invert them back, and the operating point then
    // sees the reset state. The first node of a vector is its MSB.
    assign pins_out = {trim[0], trim[1], trim[2], trim[3], ~trim[4], ~cal, on, ss, strobe, ready,
                       release_step[0], release_step[1], release_step[2], release_step[3], lvl};

endmodule
