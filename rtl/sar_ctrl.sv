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
    // PLACE   10-clock trials that stop after the fourth decision (data[6]),
    //         the last one 11 clocks
    // NORMAL  calibration conversion with the strobes of RUN, 16 clocks
    // SLOW    calibration conversion with two clocks a decision, 24 clocks
    // RUN     conversion of the external input, 16 clocks
    typedef enum logic [2:0] {BOOT, PLACE, NORMAL, SLOW, RUN} mode_t;

    // Placement trials cover internal inputs of 56 to 71.5 LSB in half-LSB
    // steps (112 to 143 half steps), so the fourth decision's threshold is
    // found for a comparator offset from -8 to +7.5 LSB.
    localparam logic [7:0] PLACE_BASE   = 8'd112;
    localparam logic [4:0] PLACE_TOP    = 5'd31;
    localparam logic [7:0] PLACE_MARGIN = 8'd4;
    localparam logic [4:0] CODE_NONE    = 5'd16;
    localparam logic [3:0] NO_DECISION  = 4'd15;

    // The placed input lies 1.5 to 2 LSB below the edge of codes 575 and
    // 576, so settled rails convert it to 573 or 574. Rails that slew read
    // its fourth decision as 1 in both conversions, which then agree on 576
    // or more, so the slow code must also lie near this code.
    localparam logic [9:0] SETTLED_CODE = 10'd574;

    mode_t       mode;
    mode_t       next_mode;
    logic [4:0]  count;
    logic [4:0]  place_lo, place_hi;
    logic [4:0]  search_lo, search_hi;
    logic [9:0]  code_normal;
    logic [9:0]  result;
    logic        clk_en;
    logic        calibrating;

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
    // Strobe schedule
    //--------------------------------------------------------------------------
    // Result bit decided in each count, NO_DECISION when the comparator
    // rests. RUN and NORMAL give two clocks to the first two switchings and
    // one to the rest. SLOW gives two clocks to every switching, and a
    // placement trial is the start of a conversion up to data[6].
    //
    //   count   3  5  7  8  9 10 11 12 13 14 15 17 19 21
    //   RUN     9  8  7  6  5  4  3  2  1  0
    //   NORMAL  9  8  7  6  5  4  3  2  1  0
    //   SLOW    9  8  7     6     5     4     3  2  1  0
    //   PLACE   9  8  7  6
    function automatic logic [3:0] decision(input mode_t m, input logic [4:0] c);
        decision = NO_DECISION;
        case (m)
            RUN, NORMAL, PLACE:
                if (c == 5'd3)                     decision = 4'd9;
                else if (c == 5'd5)                decision = 4'd8;
                else if (c >= 5'd7 && c <= 5'd14)  decision = 4'(5'd14 - c);
            SLOW:
                if (c >= 5'd3 && c <= 5'd21 && (c & 5'd1) != 5'd0)
                                                   decision = 4'((5'd21 - c) >> 1);
            default: ;
        endcase
        if (m == PLACE && decision < 4'd6) decision = NO_DECISION;
    endfunction

    //--------------------------------------------------------------------------
    // Sequence decode
    //--------------------------------------------------------------------------
    logic       strobe, strobe_next;
    logic       final_decision, spare, closing;
    logic       msb_next, msb_after_next;
    logic [3:0] bit_index;
    logic [3:0] last_bit;
    logic [5:0] place_sum;
    logic [4:0] place_mid;
    logic [4:0] place_next_lo, place_next_hi;
    logic [5:0] search_sum;
    logic [4:0] search_mid;
    logic [4:0] search_next_lo, search_next_hi;
    logic [5:0] search_next_sum;
    logic [7:0] cal_input;
    logic       codes_agree;
    logic       slow_settled;
    logic       code_passes;

    assign place_sum  = {1'b0, place_lo} + {1'b0, place_hi};
    assign place_mid  = place_sum[5:1];
    assign search_sum = {1'b0, search_lo} + {1'b0, search_hi};
    assign search_mid = search_sum[5:1];

    always_comb begin
        bit_index      = decision(mode, count);
        last_bit       = (mode == PLACE) ? 4'd6 : 4'd0;
        strobe         = (bit_index != NO_DECISION);
        strobe_next    = (decision(mode, count + 5'd1) != NO_DECISION);
        msb_next       = (decision(mode, count + 5'd1) == 4'd9);
        msb_after_next = (decision(mode, count + 5'd2) == 4'd9);

        // A conversion ends one count after its last decision. A slow
        // conversion and the last placement trial end two counts after it,
        // because the trim code changes there and the bias lines and node X
        // need that clock. With 4.5 clocks before the next MSB switching,
        // the normal conversion after the step from code 8 to 4 read its
        // fourth decision wrongly at ff_hot, and the calibration chose code 6.
        final_decision = strobe && (bit_index == last_bit);
        spare          = (mode == SLOW) || (mode == PLACE && place_lo == place_hi);
        closing        = (mode == BOOT)
                         || (!spare && decision(mode, count - 5'd1) == last_bit)
                         || (spare && decision(mode, count - 5'd2) == last_bit);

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

        // Internal input in half LSB. Once the threshold is found the input
        // sits PLACE_MARGIN half steps (1.5 to 2 LSB) below it.
        if (place_lo == place_hi) cal_input = PLACE_BASE + {3'b0, place_lo} - PLACE_MARGIN;
        else                      cal_input = PLACE_BASE + {3'b0, place_mid};

        // pass rule of a search step
        codes_agree  = (result >= code_normal) ? (result - code_normal <= 10'd1)
                                               : (code_normal - result <= 10'd1);
        slow_settled = (result >= SETTLED_CODE) ? (result - SETTLED_CODE <= 10'd1)
                                                : (SETTLED_CODE - result <= 10'd1);
        code_passes  = codes_agree && slow_settled;

    end

    // bounds after the present trial or step
    assign place_next_lo   = result[6]   ? place_lo   : place_mid + 5'd1;
    assign place_next_hi   = result[6]   ? place_mid  : place_hi;
    assign search_next_lo  = code_passes ? search_lo  : search_mid + 5'd1;
    assign search_next_hi  = code_passes ? search_mid : search_hi;
    assign search_next_sum = {1'b0, search_next_lo} + {1'b0, search_next_hi};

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
            if (closing) begin
                count <= 5'd0;
                mode  <= next_mode;
                if (mode == SLOW && next_mode == RUN) begin
                    cal_done <= 1'b1;
                    cal_flag <= (search_lo == CODE_NONE);
                    trim     <= (search_lo >= 5'd15) ? 4'd15 : search_lo[3:0] + 4'd1;
                end
            end else begin
                count <= count + 5'd1;
            end

            // The next search code is set as soon as the last decision of a
            // trial or step is known, which gives the bias lines and node X
            // 5.5 clocks before the next normal conversion switches its MSB.
            if (final_decision) begin
                case (mode)
                    PLACE: begin
                        place_lo <= place_next_lo;
                        place_hi <= place_next_hi;
                        if (place_next_lo == place_next_hi) trim <= search_mid[3:0];
                    end
                    NORMAL: code_normal <= result;
                    SLOW: begin
                        search_lo <= search_next_lo;
                        search_hi <= search_next_hi;
                        if (search_next_lo != search_next_hi) trim <= search_next_sum[4:1];
                    end
                    RUN: begin
                        data  <= result;
                        valid <= 1'b1;
                    end
                    default: ;
                endcase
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
            if (closing) begin
                smp     <= (next_mode == RUN);
                smp_cal <= (next_mode != RUN);
                if (next_mode != RUN) swn[6:0] <= cal_input[7:1];
            end

            // A calibration conversion samples a clock before its first
            // strobe, so that the held units can return to vcm half a clock
            // before it.
            if (calibrating && msb_after_next) smp_cal <= 1'b0;
            if (calibrating && msb_next) begin
                swn[6:0] <= 7'd0;
                swh      <= cal_input[0];
            end
            if (mode == RUN && msb_next) smp <= 1'b0;
        end
    end

    // Comparator strobe. clk_en changes only while clk is low, so the gated
    // clock cannot glitch.
    assign clkc = clk & clk_en;

endmodule
