// ----------------------------------------------------------------------------
// ctrl_cosim.sv  Vector-port shell of sopla_ctrl for d_cosim
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sopla_ctrl_cosim (
    input  logic [3:0] pins_in,     // sclk sdi sle rst_n
    output logic [4:0] pins_out     // sdo trim[2] trim[1] trim[0] det_en
);

    // Input delay
    // The Icarus interface sets every input to 0 before any process starts,
    // so a reset held low from time zero gives the register no falling edge.
    // A 1 ps delay lets that edge arrive after the register waits for it.
    logic [3:0] pins_late;
    assign #0.001 pins_late = pins_in;

    sopla_ctrl register (
        .sclk   (pins_late[3]),
        .sdi    (pins_late[2]),
        .sle    (pins_late[1]),
        .rst_n  (pins_late[0]),
        .sdo    (pins_out[4]),
        .trim   (pins_out[3:1]),
        .det_en (pins_out[0])
    );

endmodule
