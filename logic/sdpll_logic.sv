// sdpll control logic

`default_nettype none

module sdpll_logic #(
    // Codes at which cp1 ((4 + 3 code) / 16) and cp2 ((2 + code) / 16) give their nominal current
    parameter logic [3:0]   CP1_NOMINAL      = 4'd4,
    parameter logic [3:0]   CP2_NOMINAL      = 4'd14,
    parameter logic [127:0] TRIM_TABLE_RESET = {16{CP2_NOMINAL, CP1_NOMINAL}}
) (
    input  wire logic        ref_clk,
    input  wire logic        div_clk,
    input  wire logic        rst_n,

    input  wire logic        psel,
    input  wire logic        penable,
    input  wire logic        pwrite,
    input  wire logic [7:0]  paddr,
    input  wire logic [31:0] pwdata,
    output logic      [31:0] prdata,
    output logic             pready,
    output logic             pslverr,

    input  wire logic [32:1] a,

    output logic      [3:0]  band,
    output logic      [3:0]  cp1_trim,
    output logic      [3:0]  cp2_trim,
    output logic             preset,
    output logic             en,
    output logic      [3:0]  p,
    output logic             ext,
    output logic             lock,
    output logic             cal_fail
);

    localparam int          COUNT_WIDTH     = 10;
    localparam logic [2:0]  LOCKED          = 3'd4;
    localparam logic [23:0] FRAC_MIN_RESET  = 24'd15435039;
    localparam logic [23:0] FRAC_STEP_RESET = 24'd336;

    logic                   ref_rst_n;
    logic                   div_rst_n;

    logic                   enable;
    logic                   spread_en;
    logic                   auto_restart;
    logic                   band_override;
    logic                   trim_override;
    logic [3:0]             override_band;
    logic [3:0]             override_cp1;
    logic [3:0]             override_cp2;
    logic [23:0]            frac_min;
    logic [23:0]            frac_step;
    logic [7:0]             span_counts;
    logic [127:0]           trim_table;

    logic [32:1]            a_sync;
    logic                   array_empty;
    logic                   array_full;
    logic                   array_low;
    logic                   array_high;
    logic [5:0]             position;
    logic [COUNT_WIDTH-1:0] div_count;

    logic [2:0]             state;
    logic                   search_active;
    logic                   search_done;
    logic                   search_fail;
    logic [3:0]             search_band;
    logic                   lock_active;
    logic                   locked;
    logic                   loss;
    logic                   trim_active;
    logic                   trim_done;
    logic [3:0]             trim_cp1;
    logic [3:0]             trim_cp2;
    logic [5:0]             settled_position;
    logic                   lost;

    logic                   ref_toggle;
    logic                   ref_lost_div;
    logic                   ref_lost;

    logic                   spread_request;
    logic                   spread_halt;
    logic                   spread_div;
    logic                   halt_div;
    logic [23:0]            frac_min_div;
    logic [23:0]            frac_step_div;
    logic [23:0]            frac;
    logic                   running;
    logic                   spreading;

    function automatic logic [5:0] ones(input logic [32:1] code);
        logic [5:0] total;
        total = '0;
        for (int k = 1; k <= 32; k++)
            total = total + 6'(code[k]);
        return total;
    endfunction

    // Reset each domain
    sdpll_reset_sync ref_reset (.clk(ref_clk), .rst_n(rst_n), .rst_n_sync(ref_rst_n));
    sdpll_reset_sync div_reset (.clk(div_clk), .rst_n(rst_n), .rst_n_sync(div_rst_n));

    // Hold the configuration
    sdpll_registers #(
        .CP1_NOMINAL      (CP1_NOMINAL),
        .CP2_NOMINAL      (CP2_NOMINAL),
        .TRIM_TABLE_RESET (TRIM_TABLE_RESET),
        .FRAC_MIN_RESET   (FRAC_MIN_RESET),
        .FRAC_STEP_RESET  (FRAC_STEP_RESET)
    ) registers (
        .clk           (ref_clk),
        .rst_n         (ref_rst_n),
        .psel          (psel),
        .penable       (penable),
        .pwrite        (pwrite),
        .paddr         (paddr),
        .pwdata        (pwdata),
        .prdata        (prdata),
        .pready        (pready),
        .pslverr       (pslverr),
        .enable        (enable),
        .spread_en     (spread_en),
        .auto_restart  (auto_restart),
        .band_override (band_override),
        .trim_override (trim_override),
        .override_band (override_band),
        .override_cp1  (override_cp1),
        .override_cp2  (override_cp2),
        .frac_min      (frac_min),
        .frac_step     (frac_step),
        .span_counts   (span_counts),
        .trim_table    (trim_table),
        .state         (state),
        .lock          (lock),
        .cal_fail      (cal_fail),
        .spreading     (spreading),
        .lost          (lost),
        .band          (band),
        .position      (settled_position),
        .cp1_trim      (cp1_trim),
        .cp2_trim      (cp2_trim)
    );

    // Bring the thermometer and the div_clk count into ref_clk
    sdpll_sync #(.WIDTH(32)) thermometer_crossing (
        .clk   (ref_clk),
        .rst_n (ref_rst_n),
        .d     (a),
        .q     (a_sync)
    );

    assign position = ones(a_sync);

    // Take an array event only when it holds for four reference cycles, because a
    // cell resting near its threshold can toggle its comparator for a sample.
    sdpll_event_filter #(.WIDTH(4), .CYCLES(4)) array_events (
        .clk   (ref_clk),
        .rst_n (ref_rst_n),
        .d     ({!a_sync[1], a_sync[32], !a_sync[3], a_sync[30]}),
        .q     ({array_empty, array_full, array_low, array_high})
    );

    sdpll_count_sync #(.WIDTH(COUNT_WIDTH)) count_crossing (
        .div_clk   (div_clk),
        .div_rst_n (div_rst_n),
        .ref_clk   (ref_clk),
        .ref_rst_n (ref_rst_n),
        .count     (div_count)
    );

    // Watch the reference from div_clk. The toggle is launched on the falling
    // edge of ref_clk because in lock div_clk rises with ref_clk, and a toggle
    // sampled right at its own transition can alias to a constant.
    always_ff @(negedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            ref_toggle <= 1'b0;
        else
            ref_toggle <= !ref_toggle;
    end

    sdpll_ref_watchdog watchdog (
        .div_clk     (div_clk),
        .div_rst_n   (div_rst_n),
        .ref_toggle  (ref_toggle),
        .acknowledge (ref_lost),
        .lost        (ref_lost_div)
    );

    sdpll_sync watchdog_crossing (
        .clk   (ref_clk),
        .rst_n (ref_rst_n),
        .d     (ref_lost_div),
        .q     (ref_lost)
    );

    // Calibrate and monitor
    sdpll_sequencer #(
        .CP1_NOMINAL (CP1_NOMINAL),
        .CP2_NOMINAL (CP2_NOMINAL)
    ) sequencer (
        .clk           (ref_clk),
        .rst_n         (ref_rst_n),
        .enable        (enable),
        .auto_restart  (auto_restart),
        .band_override (band_override),
        .override_band (override_band),
        .search_done   (search_done),
        .search_fail   (search_fail),
        .search_band   (search_band),
        .lock          (locked),
        .loss          (loss),
        .array_empty   (array_empty),
        .array_full    (array_full),
        .trim_done     (trim_done),
        .trim_cp1      (trim_cp1),
        .trim_cp2      (trim_cp2),
        .state         (state),
        .band          (band),
        .cp1_trim      (cp1_trim),
        .cp2_trim      (cp2_trim),
        .preset        (preset),
        .en            (en),
        .search_active (search_active),
        .lock_active   (lock_active),
        .trim_active   (trim_active),
        .cal_fail      (cal_fail),
        .lost          (lost)
    );

    sdpll_band_search #(.COUNT_WIDTH(COUNT_WIDTH)) band_search (
        .clk         (ref_clk),
        .rst_n       (ref_rst_n),
        .active      (search_active),
        .div_count   (div_count),
        .span_counts (span_counts),
        .band        (search_band),
        .done        (search_done),
        .fail        (search_fail)
    );

    sdpll_lock_detector #(.COUNT_WIDTH(COUNT_WIDTH)) lock_detector (
        .clk        (ref_clk),
        .rst_n      (ref_rst_n),
        .enable     (lock_active),
        .div_count  (div_count),
        .array_low  (array_low),
        .array_high (array_high),
        .ref_lost   (ref_lost),
        .lock       (locked),
        .loss       (loss)
    );

    sdpll_bandwidth_trim #(
        .CP1_NOMINAL (CP1_NOMINAL),
        .CP2_NOMINAL (CP2_NOMINAL)
    ) bandwidth_trim (
        .clk              (ref_clk),
        .rst_n            (ref_rst_n),
        .active           (trim_active),
        .band             (band),
        .position         (position),
        .table_codes      (trim_table),
        .override         (trim_override),
        .override_cp1     (override_cp1),
        .override_cp2     (override_cp2),
        .cp1_trim         (trim_cp1),
        .cp2_trim         (trim_cp2),
        .settled_position (settled_position),
        .done             (trim_done)
    );

    // Clear lock at once from the watchdog, which runs without ref_clk
    assign lock = locked && !ref_lost_div;

    // Request spread only in lock, and halt it outside LOCKED. A request that falls
    // lets the triangle finish its period, but leaving LOCKED stops the MASH at once,
    // because a spreading divider would bias the band search and the lock windows.
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            spread_request <= 1'b0;
            spread_halt    <= 1'b1;
        end else begin
            spread_request <= spread_en && state == LOCKED && locked;
            spread_halt    <= state != LOCKED;
        end
    end

    sdpll_sync #(.WIDTH(2), .RESET_VALUE(2'b01)) spread_crossing (
        .clk   (div_clk),
        .rst_n (div_rst_n),
        .d     ({spread_request, spread_halt}),
        .q     ({spread_div, halt_div})
    );

    sdpll_bus_sync #(.WIDTH(48), .RESET_VALUE({FRAC_MIN_RESET, FRAC_STEP_RESET})) fraction_crossing (
        .clk   (div_clk),
        .rst_n (div_rst_n),
        .d     ({frac_min, frac_step}),
        .q     ({frac_min_div, frac_step_div})
    );

    // Spread in div_clk, so the modulus changes once a divider cycle
    sdpll_triangle triangle (
        .clk       (div_clk),
        .rst_n     (div_rst_n),
        .enable    (spread_div),
        .halt      (halt_div),
        .frac_min  (frac_min_div),
        .frac_step (frac_step_div),
        .frac      (frac),
        .running   (running)
    );

    sdpll_mash mash (
        .clk    (div_clk),
        .rst_n  (div_rst_n),
        .enable (running && !halt_div),
        .frac   (frac),
        .p      (p),
        .ext    (ext)
    );

    sdpll_sync spreading_crossing (
        .clk   (ref_clk),
        .rst_n (ref_rst_n),
        .d     (running),
        .q     (spreading)
    );

endmodule

`default_nettype wire
