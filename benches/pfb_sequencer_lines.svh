// Bit of each sequencer output in the 20-bit outputs vector of the testbenches
localparam int R = 13, P1 = 14, RO = 15, P2 = 16, F1 = 17, F2 = 18, VALID = 19;

function automatic string output_name(input int line);
    case (line)
        R: return "r_en";
        P1: return "p1";
        RO: return "ro_en";
        P2: return "p2_en";
        F1: return "f1_en";
        F2: return "f2_en";
        VALID: return "valid";
        default: return $sformatf("s_en[%0d]", line);
    endcase
endfunction
