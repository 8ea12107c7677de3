// Corner figures of the lock testbench and the model's closed-form free-running period.
package logic_tb_pkg;

  // LEVELS AND DELAYS
  // The model bench's parameters at tt (extracted blocks). Only the slope and cmp_hi's delay change
  // from corner to corner below.
  localparam real VH       = 0.981;
  localparam real VLT      = 0.255;
  localparam real VL       = 0.189;
  localparam real T_HI_REC = 5.21;
  localparam real T_LO     = 9.90;
  localparam real T_LO_REC = 19.22;
  localparam real TAU      = 0.093;
  localparam real T_SET    = 0.39;
  localparam real T_RST    = 2.70;
  localparam real T_CLK_F  = 0.46;
  localparam real T_CLK_R  = 0.63;

  // CORNERS
  // Free-running frequency of the first release (extracted, doc/datasheet.md) and cmp_hi's delay
  // (schematic crossings, doc/sweeps.md; cmp_near is the same cell). ss_lowrc at 125 C has no
  // frequency of its own there: 4.74 MHz is its 94.03% maximum duty with a 12.6 ns reset.
  localparam int CORNERS = 9;

  function automatic string corner_name(input int c);
    case (c)
      0: return "tt 27 C";
      1: return "tt -40 C";
      2: return "tt 125 C";
      3: return "ss -40 C";
      4: return "ss 125 C";
      5: return "ff -40 C";
      6: return "ff 125 C";
      7: return "ss_lowrc -40 C";
      default: return "ss_lowrc 125 C";
    endcase
  endfunction

  function automatic real corner_mhz(input int c);
    case (c)
      0: return 3.941;
      1: return 4.067;
      2: return 3.719;
      3: return 3.256;
      4: return 2.990;
      5: return 5.234;
      6: return 4.788;
      7: return 5.170;
      default: return 4.74;
    endcase
  endfunction

  function automatic real corner_t_hi(input int c);
    case (c)
      0, 1, 2: return 10.23;
      3, 4: return 10.46;
      5, 6: return 5.7;
      default: return 8.75;
    endcase
  endfunction

  // FREE-RUNNING PERIOD
  // T = (VH - v_start) / slope + T_HI + T_SET + fall + T_LO + T_RST, as tests/model_tb_pkg.sv
  function automatic real period_ns(input real slope, input real t_hi);
    real v_peak, v_start, fall;
    v_peak  = VH + slope * (t_hi + T_SET);
    fall    = TAU * $ln((v_peak - VL) / (VLT - VL));
    v_start = VL + (VLT - VL) * $exp(-(T_LO + T_RST) / TAU);
    return (VH - v_start) / slope + t_hi + T_SET + fall + T_LO + T_RST;
  endfunction

  // the slope that gives a corner its frequency at the reset code
  function automatic real slope_for(input real mhz, input real t_hi);
    real slope;
    slope = (VH - VL) / (1000.0 / mhz);
    for (int i = 0; i < 40; i++) slope = slope * period_ns(slope, t_hi) / (1000.0 / mhz);
    return slope;
  endfunction

endpackage
