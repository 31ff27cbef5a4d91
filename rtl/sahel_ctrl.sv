// Clocked phase control

`timescale 1ns / 1ns

module sahel_ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic cal,
    input  logic pk,
    input  logic read,
    input  logic rreq,
    output logic armed
);

  logic       clear;
  logic [1:0] count;
  logic [1:0] pk_high;
  logic [1:0] read_over;
  logic       armed_q;

  assign clear = ~rst_n | cal;

  // Count two clock periods of reset
  always_ff @(posedge clk or posedge armed_q) begin
    if (armed_q) count <= 2'b00;
    else count <= {count[0], 1'b1};
  end

  // Qualify PK over one whole period
  // A live PK low clears both stages at once, so a stale sample never arms
  // the channel on a rising pulse.
  always_ff @(posedge clk or negedge pk) begin
    if (!pk) pk_high <= 2'b00;
    else pk_high <= {pk_high[0], 1'b1};
  end

  // Synchronize the end of a read
  // The read is over when READ is high and RREQ low at two edges. Neither
  // RREQ nor FOUND alone ends it, so an ignored early request never clears
  // an unread event, and READ holds a request shorter than a period.
  always_ff @(posedge clk or negedge read) begin
    if (!read) read_over <= 2'b00;
    else read_over <= {read_over[0], ~rreq};
  end

  // Hold the arm state until the read is over
  always_ff @(posedge clk or posedge clear) begin
    if (clear) armed_q <= 1'b0;
    else if (armed_q) armed_q <= ~read_over[1];
    else armed_q <= count[1] & pk_high[1];
  end

  // Force reset while rst_n is low or CAL is high
  // d_cosim sets the inputs before any process waits on an edge, so a clear
  // held from time zero gives no posedge. The gating keeps ARMED defined.
  assign armed = armed_q & ~clear;

endmodule
