// Frame counts and charge windows shared by the search logic, its testbenches and the circuit benches.
`timescale 1ns/1ps
package ampcal_pkg;

  localparam int FRAME_CLOCKS   = 100;  // 2 us at 50 MHz
  localparam int SETTLE_FRAMES  = 1;    // dump held and the delay line trimmed after reset
  localparam int SEARCH_FRAMES  = 40;   // five levels of eight trials
  localparam int WINDOW30_START = 12;   // clocks added to every 30 V charge

  // OPERATING FRAME
  // The reference's slowest wake from a rail is 530 ns (tap 3 from 1.0 V at slow_cold), and the lead
  // leaves 32% on top of it.
  localparam int REF_LEAD_CLOCKS = 35;  // ref_en before the strobe

  // The delay line's bias settles within 40 ns of delay_en, and its taps are within 0.003 ns of their
  // settled delay 100 ns later at slow_cold. The wait is set by the reference instead: a charge of no
  // clocks needs run at clock 21 for ref_en to have its lead from clock 0.
  localparam int DELAY_WAIT_CLOCKS = 21;  // delay_en to run

  // SETTLE FRAME
  localparam int TRIM_TRIALS     = 4;
  localparam int TRIM_FIRST_STOP = 31;  // the delay line's bias has 620 ns to start
  localparam int TRIM_SPACING    = 20;

endpackage
