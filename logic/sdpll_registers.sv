// APB register block

`default_nettype none

module sdpll_registers #(
    parameter logic [3:0]   CP1_NOMINAL      = 4'd4,
    parameter logic [3:0]   CP2_NOMINAL      = 4'd14,
    parameter logic [127:0] TRIM_TABLE_RESET = {16{CP2_NOMINAL, CP1_NOMINAL}},
    parameter logic [23:0]  FRAC_MIN_RESET   = 24'd15435039,
    parameter logic [23:0]  FRAC_STEP_RESET  = 24'd336,
    parameter logic [7:0]   SPAN_RESET       = 8'd18
) (
    input  wire logic         clk,
    input  wire logic         rst_n,

    input  wire logic         psel,
    input  wire logic         penable,
    input  wire logic         pwrite,
    input  wire logic [7:0]   paddr,
    input  wire logic [31:0]  pwdata,
    output logic      [31:0]  prdata,
    output logic              pready,
    output logic              pslverr,

    output logic              enable,
    output logic              spread_en,
    output logic              auto_restart,
    output logic              band_override,
    output logic              trim_override,
    output logic      [3:0]   override_band,
    output logic      [3:0]   override_cp1,
    output logic      [3:0]   override_cp2,
    output logic      [23:0]  frac_min,
    output logic      [23:0]  frac_step,
    output logic      [7:0]   span_counts,
    output logic      [127:0] trim_table,

    input  wire logic [2:0]   state,
    input  wire logic         lock,
    input  wire logic         cal_fail,
    input  wire logic         spreading,
    input  wire logic         lost,
    input  wire logic [3:0]   band,
    input  wire logic [5:0]   position,
    input  wire logic [3:0]   cp1_trim,
    input  wire logic [3:0]   cp2_trim
);

    localparam logic [7:0] CTRL        = 8'h00;
    localparam logic [7:0] FRAC_MIN    = 8'h04;
    localparam logic [7:0] FRAC_STEP   = 8'h08;
    localparam logic [7:0] SPAN_COUNTS = 8'h0C;
    localparam logic [7:0] STATUS      = 8'h10;
    localparam logic [7:0] TRIM_TABLE  = 8'h40;

    logic        access;
    logic        write;
    logic        in_table;
    logic [3:0]  table_index;
    logic        known;
    logic [31:0] ctrl_word;
    logic [31:0] status_word;

    assign access      = psel && penable;
    assign write       = access && pwrite;
    assign in_table    = paddr[7:6] == 2'b01 && paddr[1:0] == 2'b00;
    assign table_index = paddr[5:2];
    assign known       = paddr == CTRL || paddr == FRAC_MIN || paddr == FRAC_STEP
                      || paddr == SPAN_COUNTS || paddr == STATUS || in_table;

    assign pready  = 1'b1;
    assign pslverr = access && (!known || (pwrite && paddr == STATUS));

    assign ctrl_word = {8'd0, override_cp2, override_cp1, 4'd0, override_band,
                        3'd0, trim_override, band_override, auto_restart, spread_en, enable};

    assign status_word = {6'd0, cp2_trim, cp1_trim, position, band,
                          1'b0, lost, spreading, cal_fail, lock, state};

    // Write
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable        <= 1'b0;
            spread_en     <= 1'b0;
            auto_restart  <= 1'b0;
            band_override <= 1'b0;
            trim_override <= 1'b0;
            override_band <= 4'd8;
            override_cp1  <= CP1_NOMINAL;
            override_cp2  <= CP2_NOMINAL;
            frac_min      <= FRAC_MIN_RESET;
            frac_step     <= FRAC_STEP_RESET;
            span_counts   <= SPAN_RESET;
            trim_table    <= TRIM_TABLE_RESET;
        end else if (write) begin
            case (paddr)
                CTRL: begin
                    enable        <= pwdata[0];
                    spread_en     <= pwdata[1];
                    auto_restart  <= pwdata[2];
                    band_override <= pwdata[3];
                    trim_override <= pwdata[4];
                    override_band <= pwdata[11:8];
                    override_cp1  <= pwdata[19:16];
                    override_cp2  <= pwdata[23:20];
                end
                FRAC_MIN:    frac_min    <= pwdata[23:0];
                FRAC_STEP:   frac_step   <= pwdata[23:0];
                SPAN_COUNTS: span_counts <= pwdata[7:0];
                default: if (in_table)
                    trim_table[8 * table_index +: 8] <= pwdata[7:0];
            endcase
        end
    end

    // Read
    always_comb begin
        prdata = '0;
        if (access && !pwrite) begin
            case (paddr)
                CTRL:        prdata = ctrl_word;
                FRAC_MIN:    prdata = {8'd0, frac_min};
                FRAC_STEP:   prdata = {8'd0, frac_step};
                SPAN_COUNTS: prdata = {24'd0, span_counts};
                STATUS:      prdata = status_word;
                default: if (in_table)
                    prdata = {24'd0, trim_table[8 * table_index +: 8]};
            endcase
        end
    end

endmodule

`default_nettype wire
