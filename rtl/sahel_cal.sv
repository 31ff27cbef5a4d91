// Ramp calibration controller

// Keep the precision at 1 ns. The d_cosim shim reports an error whenever
// ngspice steps back by more than one tick, which a 1 ps tick trips.
`timescale 1ns / 1ns

module sahel_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [4:0] trim,
    output logic       cal,
    output logic       cal_run,
    output logic       cal_rst,
    output logic       done
);

  localparam logic [4:0] LastCycle = 5'd17;
  localparam logic [4:0] RunEnd = 5'd16;

  logic [1:0] sync;
  logic       ready;
  logic [4:0] probe;
  logic [4:0] cycle;
  logic [4:0] trim_q;
  logic       cal_q;
  logic       cal_run_q;
  logic       cal_rst_q;
  logic       done_q;

  // Synchronize the reset release
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) sync <= 2'b00;
    else sync <= {sync[0], 1'b1};
  end

  assign ready = sync[1];

  // Search the trim code from the MSB down
  // A trial is cycle 0 with the ramp in reset, cycles 1 to 16 with the ramp
  // running and cycle 17 for the comparator latch. CMP is taken at the edge
  // that ends cycle 17, and high means that the ramp passed VREF.
  always_ff @(posedge clk or negedge ready) begin
    if (!ready) begin
      probe     <= 5'b10000;
      cycle     <= 5'd0;
      trim_q    <= 5'b10000;
      cal_q     <= 1'b1;
      cal_run_q <= 1'b0;
      cal_rst_q <= 1'b1;
      done_q    <= 1'b0;
    end else if (cal_q) begin
      if (cycle == LastCycle) begin
        trim_q <= (cmp ? trim_q & ~probe : trim_q) | (probe >> 1);
        probe  <= probe >> 1;
        cycle  <= 5'd0;
        if (probe[0]) begin
          cal_q  <= 1'b0;
          done_q <= 1'b1;
        end else begin
          cal_rst_q <= 1'b1;
        end
      end else begin
        cycle     <= cycle + 5'd1;
        cal_rst_q <= 1'b0;
        cal_run_q <= cycle < RunEnd;
      end
    end
  end

  // Force the reset values while rst_n is low
  // The registers settle only at the first clock edge in reset when d_cosim
  // holds rst_n low from time zero, since it sets the inputs before any
  // process waits on an edge. The gating keeps the outputs defined until then.
  assign trim    = rst_n ? trim_q : 5'b10000;
  assign cal     = cal_q | ~rst_n;
  assign cal_run = cal_run_q & rst_n;
  assign cal_rst = cal_rst_q | ~rst_n;
  assign done    = done_q & rst_n;

endmodule
