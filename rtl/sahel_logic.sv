// Channel logic: calibration search and phase control

`timescale 1ns / 1ns

module sahel_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    input  logic       pk,
    input  logic       read,
    input  logic       rreq,
    output logic [4:0] trim,
    output logic       cal,
    output logic       cal_run,
    output logic       cal_rst,
    output logic       done,
    output logic       armed
);

  sahel_cal calibration (
      .clk    (clk),
      .rst_n  (rst_n),
      .cmp    (cmp),
      .trim   (trim),
      .cal    (cal),
      .cal_run(cal_run),
      .cal_rst(cal_rst),
      .done   (done)
  );

  sahel_ctrl control (
      .clk  (clk),
      .rst_n(rst_n),
      .cal  (cal),
      .pk   (pk),
      .read (read),
      .rreq (rreq),
      .armed(armed)
  );

endmodule
