// ----------------------------------------------------------------------------
// sopla_ctrl.sv  Serial trim and detector-enable register
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sopla_ctrl (
    input  logic       sclk,
    input  logic       sdi,
    input  logic       sle,
    input  logic       rst_n,
    output logic       sdo,
    output logic [2:0] trim,
    output logic       det_en
);

    localparam logic [3:0] RESET_WORD = 4'b0100;
    localparam logic [2:0] WORD_BITS  = 3'd4;

    logic [3:0] shift_word;
    logic [3:0] hold_word;
    logic [2:0] data_edges;

    // Shift and load
    // A load edge copies the word only after four data edges since the last
    // load edge or reset, so an sle raised early leaves the outputs alone.
    always_ff @(posedge sclk or negedge rst_n) begin
        if (!rst_n) begin
            shift_word <= 4'b0000;
            hold_word  <= RESET_WORD;
            data_edges <= 3'd0;
        end else if (!sle) begin
            shift_word <= {shift_word[2:0], sdi};
            if (data_edges != WORD_BITS)
                data_edges <= data_edges + 3'd1;
        end else begin
            if (data_edges == WORD_BITS)
                hold_word <= shift_word;
            data_edges <= 3'd0;
        end
    end

    // Outputs
    assign sdo            = shift_word[3];
    assign {det_en, trim} = hold_word;

endmodule
