//------------------------------------------------------------------------------
// sar_ctrl.sv   SAR sequencing and reference bias calibration
//------------------------------------------------------------------------------
module sar_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic       smp,
    output logic       smp_cal,
    output logic       clkc,
    output logic [8:0] swp,
    output logic [8:0] swn,
    output logic       swh,
    output logic [3:0] trim,
    output logic [9:0] data,
    output logic       valid,
    output logic       cal_done,
    output logic       cal_flag
);

    //--------------------------------------------------------------------------
    // Modes
    //--------------------------------------------------------------------------
    // BOOT    one clock after reset release, starts the first tracking
    // PLACE   10-clock trials that stop after the fourth decision (data[6])
    // NORMAL  calibration conversion at normal bit time, 16 clocks, sampled
    //         two clocks late
    // SLOW    calibration conversion at double bit time, 24 clocks
    // RUN     conversion of the external input, 16 clocks
    typedef enum logic [2:0] {BOOT, PLACE, NORMAL, SLOW, RUN} mode_t;

    // Placement trials cover internal inputs of 56 to 71.5 LSB in half-LSB
    // steps (112 to 143 half steps), so the fourth decision's threshold is
    // found for a comparator offset from -8 to +7.5 LSB.
    //
    // The fourth decision of a trial waits until count 8, two clocks later
    // than in a conversion, so that the threshold is found on recovered
    // rails at code 15. A threshold found on rails that are still moving
    // puts the input too far below the settled threshold for a normal
    // conversion to decide wrong, and every code then passes.
    localparam logic [4:0] PLACE_FOURTH = 5'd8;

    // A normal conversion follows a trim change and samples two clocks
    // later than a conversion of the external input. The bias lines and
    // node X of the buffers need about 0.4 us to settle after a change,
    // and a conversion 1.5 clocks after it failed codes that pass when
    // settled. The two clocks come out of the three idle clocks at the end.
    localparam logic [4:0] NORMAL_DELAY = 5'd2;
    localparam logic [7:0] PLACE_BASE   = 8'd112;
    localparam logic [4:0] PLACE_TOP    = 5'd31;
    localparam logic [7:0] PLACE_MARGIN = 8'd4;
    localparam logic [4:0] CODE_NONE    = 5'd16;

    mode_t       mode;
    mode_t       next_mode;
    logic [4:0]  count;
    logic [4:0]  last_count;
    logic [4:0]  place_lo, place_hi;
    logic [4:0]  search_lo, search_hi;
    logic [9:0]  code_normal;
    logic [9:0]  result;
    logic        clk_en;
    logic        calibrating;
    logic [4:0]  sample_count;

    //--------------------------------------------------------------------------
    // Reset synchronizer
    //--------------------------------------------------------------------------
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    //--------------------------------------------------------------------------
    // Sequence decode
    //--------------------------------------------------------------------------
    logic       strobe, strobe_next;
    logic [3:0] bit_index;
    logic [3:0] last_bit;
    logic [5:0] place_sum;
    logic [4:0] place_mid;
    logic [5:0] search_sum;
    logic [4:0] search_mid;
    logic [7:0] cal_input;
    logic       codes_agree;

    assign place_sum  = {1'b0, place_lo} + {1'b0, place_hi};
    assign place_mid  = place_sum[5:1];
    assign search_sum = {1'b0, search_lo} + {1'b0, search_hi};
    assign search_mid = search_sum[5:1];

    function automatic logic is_strobe(input mode_t m, input logic [4:0] c);
        case (m)
            PLACE:       is_strobe = ((c >= 5'd3) && (c <= 5'd5)) || (c == PLACE_FOURTH);
            NORMAL:      is_strobe = (c >= 5'd3 + NORMAL_DELAY) && (c <= 5'd12 + NORMAL_DELAY);
            RUN:         is_strobe = (c >= 5'd3) && (c <= 5'd12);
            SLOW:        is_strobe = (c >= 5'd4) && (c <= 5'd22) && ((c & 5'd1) == 5'd0);
            default:     is_strobe = 1'b0;
        endcase
    endfunction

    always_comb begin
        case (mode)
            BOOT:    last_count = 5'd0;
            PLACE:   last_count = PLACE_FOURTH + 5'd1;
            SLOW:    last_count = 5'd23;
            default: last_count = 5'd15;
        endcase

        strobe      = is_strobe(mode, count);
        strobe_next = is_strobe(mode, count + 5'd1);

        // decision index k: data[k] is decided in this clock
        if (mode == SLOW)                                bit_index = 4'((5'd22 - count) >> 1);
        else if (mode == PLACE && count == PLACE_FOURTH) bit_index = 4'd6;
        else if (mode == NORMAL)                         bit_index = 4'(5'd12 + NORMAL_DELAY - count);
        else                                             bit_index = 4'(5'd12 - count);
        last_bit = (mode == PLACE) ? 4'd6 : 4'd0;

        case (mode)
            BOOT:    next_mode = PLACE;
            PLACE:   if (place_lo == place_hi) next_mode = NORMAL;
                     else                      next_mode = PLACE;
            NORMAL:  next_mode = SLOW;
            SLOW:    if (search_lo == search_hi) next_mode = RUN;
                     else                        next_mode = NORMAL;
            default: next_mode = RUN;
        endcase

        calibrating = (mode == PLACE) || (mode == NORMAL) || (mode == SLOW);
        sample_count = (mode == NORMAL) ? 5'd1 + NORMAL_DELAY : 5'd1;

        // Internal input in half LSB. Once the threshold is found the input
        // sits PLACE_MARGIN half steps (1.5 to 2 LSB) below it.
        if (place_lo == place_hi) cal_input = PLACE_BASE + {3'b0, place_lo} - PLACE_MARGIN;
        else                      cal_input = PLACE_BASE + {3'b0, place_mid};

        codes_agree = (result >= code_normal) ? (result - code_normal <= 10'd1)
                                              : (code_normal - result <= 10'd1);
    end

    //--------------------------------------------------------------------------
    // Sequencer, rising edge
    //--------------------------------------------------------------------------
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            mode        <= BOOT;
            count       <= 5'd0;
            place_lo    <= 5'd0;
            place_hi    <= PLACE_TOP;
            search_lo   <= 5'd0;
            search_hi   <= CODE_NONE;
            code_normal <= 10'd0;
            trim        <= 4'd15;
            data        <= 10'd0;
            valid       <= 1'b0;
            cal_done    <= 1'b0;
            cal_flag    <= 1'b0;
        end else begin
            valid <= 1'b0;

            // next conversion
            if (count == last_count) begin
                count <= 5'd0;
                mode  <= next_mode;
                if (next_mode == NORMAL) trim <= search_mid[3:0];
                if (mode == SLOW && next_mode == RUN) begin
                    cal_done <= 1'b1;
                    cal_flag <= (search_lo == CODE_NONE);
                    trim     <= (search_lo >= 5'd15) ? 4'd15 : search_lo[3:0] + 4'd1;
                end
            end else begin
                count <= count + 5'd1;
            end

            // threshold search of the fourth decision
            if (mode == PLACE && count == PLACE_FOURTH) begin
                if (result[6]) place_hi <= place_mid;
                else           place_lo <= place_mid + 5'd1;
            end

            // lowest passing code
            if (mode == NORMAL && count == 5'd12 + NORMAL_DELAY) code_normal <= result;
            if (mode == SLOW && count == 5'd22) begin
                if (codes_agree) search_hi <= search_mid;
                else             search_lo <= search_mid + 5'd1;
            end

            // conversion result
            if (mode == RUN && count == 5'd12) begin
                data  <= result;
                valid <= 1'b1;
            end
        end
    end

    //--------------------------------------------------------------------------
    // Decisions and switches, falling edge
    //--------------------------------------------------------------------------
    // The Vcm-based arithmetic of the internal input: a unit held at vrefn on
    // the P side (and vrefp on the N side) while the top plates track vcm
    // lifts the P top plate and lowers the N top plate when it returns to vcm,
    // each by 0.4 V over 512 units. Holding swn[b] therefore makes an input of
    // +2^b LSB, and swh raised at release adds +0.5 LSB. Both sides resolve as
    // a positive input, first decisions 1 then 0.
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            clk_en  <= 1'b0;
            smp     <= 1'b0;
            smp_cal <= 1'b0;
            swp     <= 9'd0;
            swn     <= 9'd0;
            swh     <= 1'b0;
            result  <= 10'd0;
        end else begin
            clk_en <= strobe_next;

            // decision and next bit
            if (strobe) begin
                result[bit_index] <= cmp;
                if (bit_index == last_bit) begin
                    swp <= 9'd0;
                    swn <= 9'd0;
                    swh <= 1'b0;
                end else begin
                    swp[bit_index - 4'd1] <= ~cmp;
                    swn[bit_index - 4'd1] <=  cmp;
                end
            end

            // tracking of the next conversion
            if (count == last_count) begin
                smp     <= (next_mode == RUN);
                smp_cal <= (next_mode != RUN);
                if (next_mode != RUN) swn[6:0] <= cal_input[7:1];
            end

            // A calibration conversion samples a clock before its strobes
            // begin, so that the held units can return to vcm half a clock
            // before the first strobe.
            if (calibrating && count == sample_count) smp_cal <= 1'b0;
            if (calibrating && count == sample_count + 5'd1) begin
                swn[6:0] <= 7'd0;
                swh      <= cal_input[0];
            end
            if (mode == RUN && count == 5'd2) smp <= 1'b0;
        end
    end

    // Comparator strobe. clk_en changes only while clk is low, so the gated
    // clock cannot glitch.
    assign clkc = clk & clk_en;

endmodule
