// Logic and read requests of the spectra record

`timescale 1ns / 1ns

module spectra_reader (
    input  logic clk,
    input  logic found,
    output logic rreq
);

  logic [4:0] count;

  // Request a read ten periods after FOUND and hold it for five
  always_ff @(posedge clk) begin
    if (!found) begin
      count <= 5'd0;
      rreq  <= 1'b0;
    end else if (count != 5'd31) begin
      count <= count + 5'd1;
      rreq  <= (count >= 5'd9) && (count < 5'd14);
    end else begin
      rreq <= 1'b0;
    end
  end

endmodule

// ngspice runs one Icarus image a deck, so the reader shares the logic's
module spectra_top (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    input  logic       pk,
    input  logic       read,
    input  logic       found,
    output logic [4:0] trim,
    output logic       cal,
    output logic       cal_run,
    output logic       cal_rst,
    output logic       done,
    output logic       armed,
    output logic       rreq
);

  spectra_reader reader (
      .clk  (clk),
      .found(found),
      .rreq (rreq)
  );

  sahel_logic logic_under_test (
      .clk    (clk),
      .rst_n  (rst_n),
      .cmp    (cmp),
      .pk     (pk),
      .read   (read),
      .rreq   (rreq),
      .trim   (trim),
      .cal    (cal),
      .cal_run(cal_run),
      .cal_rst(cal_rst),
      .done   (done),
      .armed  (armed)
  );

endmodule
