// Switched capacitor of each decision, in Cu, for the logic testbenches

  function automatic int capacitor(input int k);
    case (k)
      1: capacitor = 218;
      2: capacitor = 134;
      3: capacitor = 72;
      4: capacitor = 38;
      5: capacitor = 20;
      6: capacitor = 14;
      7: capacitor = 8;
      8: capacitor = 4;
      9: capacitor = 2;
      default: capacitor = 1;
    endcase
  endfunction
