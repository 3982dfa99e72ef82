// mdll_fit: the calibration's arithmetic (the same integers as the model's calibration, in the logic's Python twin).
// Per band, as the four counts arrive at codes 16, 48, 80, 112 (x - 64 = 16 (-3, -1, 1, 3)):
//     Y = y0 + y1 + y2 + y3,   S = -3 y0 - y1 + y2 + 3 y3,   usable = counts rise strictly, none saturated (1023)
// then for N = 6, 7, 8 the least-squares line reaches N x 100 MHz (a count of N 256 / 6 at /6) at
//     code = 64 + d,  d = 80 (512 N - 3 Y) / (3 S) rounded half away from zero:
//     q = floor((2 |num| + den) / (2 den)) by a 6-step restoring divider (q >= 64 is out of reach).
//   |num| and den are registered a cycle before the divider's set-up (F_MAG): the path from the band's sums through
//   80 (512 N - 3 Y), its magnitude and the reach compare took 9.9 ns of the 10 ns period at the slow corner (the
//   flow's 6_corners report, setup slack -0.36 ns), three cycles more a band.
// The band whose code lies within 8..119 and nearest 64 (least q; the lower band on a tie) is kept for each N.
`timescale 1ns/1ps
module mdll_fit (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cal_clear,   // a calibration starts: forget the kept codes
    input  logic        acc_clear,   // a band starts: clear its sums
    input  logic        acc_en,      // a count at code index acc_idx (0..3 for codes 16, 48, 80, 112)
    input  logic [1:0]  acc_idx,
    input  logic [9:0]  acc_count,
    input  logic        fit_go,      // pulse: fit the band's line for N = 6, 7, 8
    input  logic [2:0]  fit_band,
    output logic        fit_busy,
    output logic [2:0]  found,       // bit i: a code for N = 6 + i
    output logic [8:0]  best_band,   // 3 bits for each N, N = 6 in [2:0]
    output logic [20:0] best_code    // 7 bits for each N, N = 6 in [6:0]
);
    // ---- sums of the band
    logic [11:0]        y_sum;       // up to 4 x 1022
    logic signed [13:0] s_sum;       // -4092 .. 4092
    logic               usable;
    logic [9:0]         prev;
    logic signed [13:0] count3;      // 3 x the count, by shift and add
    assign count3 = $signed({3'b0, acc_count, 1'b0}) + $signed({4'b0, acc_count});

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            y_sum <= '0; s_sum <= '0; usable <= 1'b0; prev <= '0;
        end else if (acc_clear) begin
            y_sum <= '0; s_sum <= '0; usable <= 1'b1; prev <= '0;
        end else if (acc_en) begin
            y_sum <= y_sum + 12'(acc_count);
            case (acc_idx)
                2'd0: s_sum <= s_sum - count3;
                2'd1: s_sum <= s_sum - $signed({4'b0, acc_count});
                2'd2: s_sum <= s_sum + $signed({4'b0, acc_count});
                default: s_sum <= s_sum + count3;
            endcase
            if (acc_count == 10'h3ff || (acc_idx != 2'd0 && acc_count <= prev)) usable <= 1'b0;
            prev <= acc_count;
        end

    // ---- the divider, one N after the other
    typedef enum logic [2:0] {F_IDLE, F_MAG, F_SETUP, F_DIV, F_KEEP} fst_t;
    fst_t        fst;
    logic [1:0]  ni;             // 0, 1, 2 for N = 6, 7, 8
    logic [2:0]  step;           // divider bit, 5 down to 0
    logic [21:0] rem;            // 2 |num| + den, then the remainder
    logic [20:0] dsh;            // 2 den, shifted left by the divider bit
    logic [5:0]  quo;
    logic        neg;            // num < 0: the code lies below 64
    logic        reach;          // usable and q < 64
    logic [21:0] mag_r;          // |num| and den of this N, registered in F_MAG
    logic [14:0] den_r;
    logic [2:0]  band_r;
    logic [5:0]  best_q [3];

    // num = 80 (512 N - 3 Y); den = 3 S (S >= 10 for a usable band)
    logic signed [15:0] diff;
    logic signed [22:0] num;
    logic        [21:0] mag;
    logic        [14:0] den;
    always_comb begin
        // constant products by shift and add: 3 y = 2 y + y, 80 d = 64 d + 16 d
        diff = $signed(16'(16'd3072 + {5'd0, ni, 9'd0})) - $signed({3'b0, y_sum, 1'b0}) - $signed({4'b0, y_sum});
        num  = ($signed(23'(diff)) <<< 6) + ($signed(23'(diff)) <<< 4);
        mag  = (num < 0) ? 22'(-num) : 22'(num);
        den  = 15'({s_sum, 1'b0}) + 15'(s_sum);
    end

    assign fit_busy = (fst != F_IDLE);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            fst <= F_IDLE; ni <= '0; step <= '0; rem <= '0; dsh <= '0; quo <= '0; neg <= 1'b0; reach <= 1'b0;
            mag_r <= '0; den_r <= '0;
            band_r <= '0; found <= '0; best_band <= '0; best_code <= '0;
            best_q[0] <= '0; best_q[1] <= '0; best_q[2] <= '0;
        end else begin
            if (cal_clear) found <= '0;
            case (fst)
                F_IDLE: if (fit_go) begin
                    fst <= F_MAG; ni <= 2'd0; band_r <= fit_band;
                end
                F_MAG: begin
                    mag_r <= mag;
                    den_r <= den;
                    neg   <= (num < 0);
                    fst   <= F_SETUP;
                end
                F_SETUP: begin
                    rem   <= (mag_r << 1) + 22'(den_r);
                    dsh   <= 21'(den_r) << 6;                                              // 2 den x 2^5
                    reach <= usable && (((mag_r << 1) + 22'(den_r)) < (22'(den_r) << 7));   // q < 64
                    quo   <= '0;
                    step  <= 3'd5;
                    fst   <= F_DIV;
                end
                F_DIV: begin
                    if (rem >= 22'(dsh)) begin
                        rem <= rem - 22'(dsh);
                        quo[step] <= 1'b1;
                    end
                    dsh <= dsh >> 1;
                    if (step == 3'd0) fst <= F_KEEP;
                    else step <= step - 3'd1;
                end
                F_KEEP: begin
                    if (reach && (neg ? (quo <= 6'd56) : (quo <= 6'd55)) && (!found[ni] || quo < best_q[ni])) begin
                        found[ni]              <= 1'b1;
                        best_q[ni]             <= quo;
                        best_band[3*ni +: 3]   <= band_r;
                        best_code[7*ni +: 7]   <= neg ? 7'(64 - quo) : 7'(64 + quo);
                    end
                    if (ni == 2'd2) fst <= F_IDLE;
                    else begin
                        ni  <= ni + 2'd1;
                        fst <= F_MAG;
                    end
                end
                default: fst <= F_IDLE;
            endcase
        end
endmodule
