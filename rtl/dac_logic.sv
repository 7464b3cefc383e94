// Input register and thermometer decoders of the DAC, on the logic supply.
// The register takes D on the rising CLK edge, and the two 4-to-15 decoders
// turn its upper and lower nibbles into the MSB and LSB cell lines without an
// output register, because the switch drivers take them on the falling edge.
// EN low resets the register to code 0 at once, and the reset is released
// through a two-flop synchroniser on a rising CLK edge after EN rises.

module dac_logic (
    input  logic        CLK,
    input  logic        EN,
    input  logic [7:0]  D,
    output logic [14:0] THM,
    output logic [14:0] THL
);

    logic       enable_meta;
    logic       enable_sync;
    logic [7:0] code;

    // enable synchroniser
    always_ff @(posedge CLK or negedge EN) begin
        if (!EN) begin
            enable_meta <= 1'b0;
            enable_sync <= 1'b0;
        end else begin
            enable_meta <= 1'b1;
            enable_sync <= enable_meta;
        end
    end

    // input register
    always_ff @(posedge CLK or negedge enable_sync) begin
        if (!enable_sync)
            code <= 8'd0;
        else
            code <= D;
    end

    // thermometer decoders
    always_comb begin
        for (int i = 0; i < 15; i++) begin
            THM[i] = (code[7:4] > i);
            THL[i] = (code[3:0] > i);
        end
    end

endmodule
