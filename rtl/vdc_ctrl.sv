// Test-mode controller of the converter, powered from VOUT.
// TDI is shifted in on each rising TCK edge, key bit first, and every fourth
// edge copies the completed word into the output register if its key bit is 1.
// The outputs therefore change once per word and never while a word is shifted.
// TEST_EN low or EN low clears every register asynchronously.

module vdc_ctrl (
    input  logic tck,
    input  logic tdi,
    input  logic test_en,
    input  logic en,
    output logic sel,
    output logic buf_en,
    output logic sink_en
);

    logic       clear_n;
    logic [2:0] shift;
    logic [1:0] count;
    logic [2:0] word;

    assign clear_n = test_en & en;

    // shift register and bit counter
    always_ff @(posedge tck or negedge clear_n) begin
        if (!clear_n) begin
            shift <= '0;
            count <= '0;
        end else begin
            shift <= {shift[1:0], tdi};
            count <= count + 2'd1;
        end
    end

    // The fourth bit goes straight from TDI into the output register, so the
    // shift register only needs to hold the first three (key, sink, buffer).
    always_ff @(posedge tck or negedge clear_n) begin
        if (!clear_n)
            word <= '0;
        else if (count == 2'd3 && shift[2])
            word <= {shift[1:0], tdi};
    end

    assign sink_en = word[2];
    assign buf_en  = word[1];
    assign sel     = word[0];

endmodule
