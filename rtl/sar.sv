// Successive-approximation search of the 6-bit offset trim code, clocked by phi1.
// When en rises, cal goes high, the bias gets W periods, and six trials from the MSB
// each reset the op-amp for one period (zero), wait K periods and keep the bit if comp
// is low. Then cal falls, done rises and the code is held until en falls.
// chop is sampled on en's rise, and while it was high chs toggles at every clk rise after done.

`timescale 1ns / 1ps

module sar #(
    parameter int W = 4,
    parameter int K = 8
) (
    input  logic       clk,
    input  logic       en,
    input  logic       comp,
    input  logic       chop,
    output logic [5:0] code,
    output logic       cal,
    output logic       zero,
    output logic       done,
    output logic       chs
);

    localparam int Longest = (W > K) ? W : K;
    localparam int CountBits = $clog2(Longest + 1);
    localparam logic [5:0] MidCode = 6'b100000;

    typedef enum logic [1:0] {
        Startup,
        Search,
        Hold
    } state_t;

    state_t state;
    logic [CountBits-1:0] count;
    logic [5:0] trial;
    logic [5:0] code_reg;
    logic zero_reg;
    logic risen;
    logic chop_held;
    logic chs_reg;

    // Only a clean 0 means the output rose. An x or z on comp falls to the
    // default branch and clears the bit, so no unknown is ever stored.
    always_comb begin
        case (comp)
            1'b0:    risen = 1'b1;
            default: risen = 1'b0;
        endcase
    end

    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            state    <= Startup;
            count    <= '0;
            trial    <= MidCode;
            code_reg <= MidCode;
            zero_reg <= 1'b0;
        end else begin
            case (state)

                // bias start-up
                Startup: begin
                    if (count == CountBits'(W)) begin
                        state    <= Search;
                        count    <= '0;
                        trial    <= MidCode;
                        code_reg <= MidCode;
                        zero_reg <= 1'b1;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                // one period of reset, then K open-loop periods and a decision
                Search: begin
                    zero_reg <= 1'b0;
                    if (count == CountBits'(K)) begin
                        code_reg <= (risen ? code_reg : (code_reg & ~trial)) | (trial >> 1);
                        trial    <= trial >> 1;
                        count    <= '0;
                        if (trial[0]) begin
                            state <= Hold;
                        end else begin
                            zero_reg <= 1'b1;
                        end
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                default: ;
            endcase
        end
    end

    // chop is taken once an enable, so a change while en is high waits for the next one.
    // As with comp, an x or z reads as low and holds state A.
    always_ff @(posedge en) begin
        case (chop)
            1'b1:    chop_held <= 1'b1;
            default: chop_held <= 1'b0;
        endcase
    end

    // chopper state
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            chs_reg <= 1'b0;
        end else if (state == Hold && chop_held) begin
            chs_reg <= ~chs_reg;
        end
    end

    // Gating by en keeps the outputs defined before the first clock edge.
    assign code = en ? code_reg : MidCode;
    assign zero = en & zero_reg;
    assign done = en & (state == Hold);
    assign cal  = en & (state != Hold);
    assign chs  = en & chs_reg;

endmodule
