//------------------------------------------------------------------------------
// vs_seq.sv  Wake-up sequencer with power-down synchroniser
//------------------------------------------------------------------------------

module vs_seq (
    input  logic PH1,
    input  logic PD,
    output logic PD_SYNC,
    output logic OTARST,
    output logic READY
);

    // The two synchroniser edges are the first two of the eight, and the
    // clock gate passes no edge until the one after PD_SYNC falls.
    localparam int WAKE_EDGES = 8;
    localparam int SYNC_EDGES = 2;
    localparam int COUNT_LAST = WAKE_EDGES - SYNC_EDGES - 1;

    logic       sync_first;
    logic       count_enable;
    logic       count_clock;
    logic [2:0] count;

    // Power-down synchroniser
    // PD sets both flops at once, so PD_SYNC is valid without PH1 and from
    // power-up with PD high. Release follows PH1 rising edges.
    always_ff @(posedge PH1 or posedge PD) begin
        if (PD) begin
            sync_first <= 1'b1;
            PD_SYNC    <= 1'b1;
        end else begin
            sync_first <= 1'b0;
            PD_SYNC    <= sync_first;
        end
    end

    // Counter clock gate
    // The counter also stops once READY is high and holds it until PD_SYNC.
    assign count_enable = ~(PD_SYNC | READY);

    sky130_fd_sc_hd__dlclkp_1 count_gate (
        .CLK  (PH1),
        .GATE (count_enable),
        .GCLK (count_clock)
    );

    // Wake-up count
    always_ff @(posedge count_clock or posedge PD_SYNC) begin
        if (PD_SYNC) begin
            count <= '0;
            READY <= 1'b0;
        end else if (count == 3'(COUNT_LAST)) begin
            READY <= 1'b1;
        end else begin
            count <= count + 3'd1;
        end
    end

    assign OTARST = ~READY;

endmodule
