// sar_ctrl: successive-approximation controller

module sar_ctrl #(
    parameter int WAIT = 10              // cycles from PD low to the first trim trial (at least 2); VCM boosted
                                         // for WAIT - 1 of them; set from VREFBUF's and VCM's settling at ss_cold
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       wake,
    input  logic       comp,             // comparator Q
    output logic       pd,               // power-down, high = asleep
    output logic       samp,             // bottom plates on VIN
    output logic       st,               // top plates on VCM
    output logic [9:0] dp,               // P half bottom plates: 1 = VREF, 0 = VSSA
    output logic [9:0] dn,               // N half bottom plates, always ~dp
    output logic       clkc,             // comparator clock, high = evaluate
    output logic [4:0] trim,             // comparator trim, offset binary (16 = none)
    output logic       hs,               // half-step shift of the comparator, on during the search
    output logic [9:0] dout,             // last code
    output logic       valid             // one cycle with each new code
);
    typedef enum logic [2:0] {SLEEP, WAITING, TRIM, CONV} state_t;

    localparam int NWARM   = 1;          // comparisons not counted first (0..3), so that every counted one
                                         // follows a reset as short as a conversion's
    localparam int NSEARCH = 5;          // trim comparisons of the binary search
    localparam int NVOTE   = 3;          // votes a round, at one code
    localparam int NROUND  = 3;          // vote rounds: at T, then walking up or down a code a round
    localparam int NCMP    = NSEARCH + NVOTE * NROUND;   // 14 counted trim comparisons of 3 cycles
    localparam logic [9:0] MID = 10'b1000000000;         // bottom plates through wait and trim
    localparam int WAITW   = $clog2(WAIT + 1);

    state_t     state;
    logic       w1, w2;                  // WAKE synchroniser
    logic [WAITW-1:0] wcnt;
    logic [3:0] tstep;                   // trim comparison 0..13
    logic [1:0] tph;                     // trim phase: 0 = top plates to VCM, 1 = CLKC up, 2 = decision
    logic [4:0] tcode;                   // search: code found so far; walk up: highest code that won
    logic [1:0] votes;                   // votes that kept the code under test
    logic       up;                      // walk: T won its round, so the walk goes up
    logic       done;                    // walk: code found; later rounds repeat it
    logic [1:0] warm;                    // comparisons still to come before the counted ones
    logic [4:0] fc;                      // frame cycle 0..31
    logic [9:0] code;                    // decisions of this frame
    logic       clkc_p, clkc_n;          // CLKC from the rising and the falling edge
    logic       st_p, st_n;              // ST from the rising and the falling edge
    logic       tst_p, tst_n;            // trim: ST for half a cycle before each comparison

    assign dn   = ~dp;
    assign clkc = clkc_p | clkc_n;
    assign st   = st_p | st_n | (tst_p & ~tst_n);

    // Bit under trial at frame cycle c (bits own 3 cycles each from cycle 2), and its position.
    function automatic logic [3:0] bit_at(input logic [4:0] c);
        return 4'(9 - (c - 2) / 3);
    endfunction
    function automatic logic [1:0] slot_at(input logic [4:0] c);
        return 2'((c - 2) % 3);
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            w1 <= 1'b0;
            w2 <= 1'b0;
        end else begin
            w1 <= wake;
            w2 <= w1;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state  <= SLEEP;
            pd     <= 1'b1;
            samp   <= 1'b0;
            st_p   <= 1'b1;
            tst_p  <= 1'b0;
            dp     <= '0;
            clkc_p <= 1'b0;
            trim   <= 5'd16;
            hs     <= 1'b0;
            dout   <= '0;
            valid  <= 1'b0;
            wcnt   <= '0;
            tstep  <= '0;
            tph    <= '0;
            tcode  <= '0;
            votes  <= '0;
            up     <= 1'b0;
            done   <= 1'b0;
            warm   <= '0;
            fc     <= '0;
            code   <= '0;
        end else begin
            valid  <= 1'b0;
            clkc_p <= 1'b0;
            tst_p  <= 1'b0;
            case (state)
                SLEEP: begin
                    pd   <= 1'b1;
                    samp <= 1'b0;
                    st_p <= 1'b1;
                    dp   <= '0;
                    trim <= 5'd16;
                    hs   <= 1'b0;
                    if (w2) begin
                        state <= WAITING;
                        pd    <= 1'b0;
                        dp    <= MID;                         // each top plate half on VREFBUF, as at mid-scale
                        wcnt  <= '0;
                    end
                end
                WAITING: begin
                    st_p <= 1'b1;
                    if (!w2) begin
                        state <= SLEEP;
                        pd    <= 1'b1;
                        hs    <= 1'b0;
                        dp    <= '0;
                    end else if (wcnt == WAITW'(WAIT - 1)) begin
                        // trial 16, half step on: the comparison not counted, then the search's first
                        state <= TRIM;
                        st_p  <= 1'b1;
                        hs    <= 1'b1;
                        tstep <= '0;
                        tph   <= '0;
                        tcode <= '0;
                        trim  <= 5'b10000;
                        votes <= '0;
                        up    <= 1'b0;
                        done  <= 1'b0;
                        warm  <= 2'(NWARM);
                    end else begin
                        // HS a cycle before the first trial: the vcm cell's boost, decoded from
                        // HS low, lets go of VREFBUF three cycles before the first CLKC
                        if (wcnt == WAITW'(WAIT - 2)) hs <= 1'b1;
                        wcnt <= wcnt + 1'b1;
                    end
                end
                TRIM: begin
                    // each comparison as in a conversion: the top plates sampled from VCM, then
                    // floating through the decision and the comparator's reset
                    st_p <= 1'b0;
                    if (tph == 2'd0) begin
                        tph   <= 2'd1;
                        tst_p <= 1'b1;                        // ST for half a cycle
                    end else if (tph == 2'd1) begin
                        tph    <= 2'd2;
                        clkc_p <= 1'b1;                       // CLKC up half a cycle after ST falls
                    end else if (warm != '0) begin
                        // the first follows a reset as long as the wait: its decision is not taken
                        tph  <= 2'd0;
                        warm <= warm - 1'b1;
                    end else begin
                        tph <= 2'd0;                          // decision registered here
                        if (tstep < NSEARCH) begin
                            // binary search: keep the trial bit when Q = 1
                            logic [4:0] kept;
                            kept = comp ? trim : tcode;
                            tcode <= kept;
                            if (tstep == NSEARCH - 1) trim <= kept;                 // first round at T
                            else trim <= kept | (5'b01000 >> tstep);                // next trial bit
                        end else begin
                            // walk: a round of votes at one code; from T up while codes win, or
                            // down while they lose, so that no single decision leaves the code off
                            logic [1:0] v;
                            logic       win, first, last, fin, upn;
                            logic [4:0] cand, nxt;
                            v     = votes + 2'(comp);
                            win   = (v >= 2);
                            first = (tstep == NSEARCH + NVOTE - 1);
                            last  = (tstep == NCMP - 1);
                            fin   = done;
                            upn   = up;
                            cand  = tcode;
                            nxt   = trim;
                            if (4'((tstep - NSEARCH) % NVOTE) != 4'(NVOTE - 1)) begin
                                votes <= v;
                            end else begin
                                votes <= '0;
                                if (!done) begin
                                    if (first) upn = win;
                                    if (upn && win) begin
                                        cand = trim;                                // X won: go up
                                        if (trim == 5'd31) fin = 1'b1;
                                        else nxt = trim + 1'b1;
                                    end else if (upn) begin
                                        fin = 1'b1;                                 // X lost: the last winner
                                        nxt = cand;
                                    end else if (win) begin
                                        fin = 1'b1;                                 // X won on the way down
                                    end else if (trim == 5'd0) begin
                                        fin = 1'b1;
                                    end else begin
                                        nxt = trim - 1'b1;                          // X lost: go down
                                    end
                                    // after the last round: up, the last winner; down, the code
                                    // below the last loser
                                    if (last && !fin && upn) nxt = cand;
                                end
                                up    <= upn;
                                done  <= fin;
                                tcode <= cand;
                                trim  <= nxt;
                            end
                            if (last) begin
                                hs    <= 1'b0;
                                state <= CONV;                // first frame: track from here
                                fc    <= '0;
                                samp  <= 1'b1;
                                st_p  <= 1'b1;
                                dp    <= '0;
                                code  <= '0;
                            end
                        end
                        tstep <= tstep + 1'b1;
                    end
                end
                CONV: begin
                    fc <= fc + 1'b1;
                    if (fc == 5'd31) begin
                        // edge 32: bit 0 registered, code out, next frame or sleep
                        dout  <= {code[9:1], comp};
                        valid <= 1'b1;
                        fc    <= '0;
                        code  <= '0;
                        dp    <= '0;
                        if (w2) begin
                            samp <= 1'b1;
                            st_p <= 1'b1;
                        end else begin
                            state <= SLEEP;
                            pd    <= 1'b1;
                            samp  <= 1'b0;
                            st_p  <= 1'b1;
                            trim  <= 5'd16;
                        end
                    end else begin
                        st_p <= 1'b0;                         // ST: rising flop over cycle 0, st_n to 1.5
                        if (fc == 5'd1) samp <= 1'b0;         // edge 2: SAMP falls
                        if (fc >= 5'd1) begin
                            // edge fc+1: a bit's first, second or third edge
                            logic [4:0] c;
                            logic [3:0] b;
                            logic [1:0] s;
                            logic [9:0] kept;
                            c = fc + 1'b1;
                            b = bit_at(c);
                            s = slot_at(c);
                            if (s == 2'd0) begin
                                // register the previous bit (none at edge 2), then the next trial
                                kept = code;
                                if (c != 5'd2) kept[b + 1] = comp;
                                code <= kept;
                                dp   <= kept | (10'b1 << b);
                            end
                            if (s == 2'd2) clkc_p <= 1'b1;
                        end
                    end
                end
                default: state <= SLEEP;
            endcase
        end
    end

    // Falling-edge copies: CLKC and ST each stay up half a cycle past their rising-edge flop; the
    // trim's ST pulse ends at the falling edge after its flop rises.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            clkc_n <= 1'b0;
            st_n   <= 1'b1;
            tst_n  <= 1'b0;
        end else begin
            clkc_n <= clkc_p;
            st_n   <= st_p;
            tst_n  <= tst_p;
        end
    end
endmodule
