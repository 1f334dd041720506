// =============================================================================
// seq_pkg.sv  Sequencer modes shared by the benches
// =============================================================================

`timescale 1ns/1ps

package seq_pkg;

  typedef enum logic [2:0] {
    RESET, WAKE, ACTIVE, DRAIN_1, DRAIN_2, SLEEP, POWER_DOWN, ILLEGAL
  } mode_t;

  // State codes of the RTL, used only to name the state register of the
  // design under test
  function automatic mode_t decode(input logic [3:0] code);
    case (code)
      4'b0000: return RESET;
      4'b0001: return WAKE;
      4'b0011: return ACTIVE;
      4'b0010: return DRAIN_1;
      4'b0110: return DRAIN_2;
      4'b0100: return SLEEP;
      4'b1001: return POWER_DOWN;
      default: return ILLEGAL;
    endcase
  endfunction

  function automatic string mode_name(input mode_t mode);
    case (mode)
      RESET:      return "RESET";
      WAKE:       return "WAKE";
      ACTIVE:     return "ACTIVE";
      DRAIN_1:    return "DRAIN_1";
      DRAIN_2:    return "DRAIN_2";
      SLEEP:      return "SLEEP";
      POWER_DOWN: return "POWER_DOWN";
      default:    return "ILLEGAL";
    endcase
  endfunction

endpackage
