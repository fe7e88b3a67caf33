  cell (rtspc_inv_1) {
    area : 5.4432;
    cell_leakage_power : 46.9;
    leakage_power () {
      value : 40.509;
      when : "!A";
    }
    leakage_power () {
      value : 53.292;
      when : "A";
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0042954;
      rise_capacitance : 0.0042958;
      fall_capacitance : 0.004295;
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          values ( \
            "0.021012, 0.08519, 0.12881, 0.20077, 0.32124, 0.5219, 0.8564", \
            "0.042319, 0.11825, 0.16204, 0.23424, 0.35478, 0.5555, 0.89012", \
            "0.053139, 0.15171, 0.19546, 0.26768, 0.38834, 0.58912, 0.92375", \
            "0.066989, 0.20891, 0.26247, 0.33517, 0.4558, 0.65661, 0.99094", \
            "0.08323, 0.28704, 0.36629, 0.46483, 0.59155, 0.79235, 1.1266", \
            "0.10058, 0.38744, 0.50431, 0.65113, 0.83515, 1.0639, 1.3985", \
            "0.11506, 0.51102, 0.67865, 0.8944, 1.1689, 1.5109, 1.9343" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          values ( \
            "0.012279, 0.10315, 0.16633, 0.27085, 0.44617, 0.73816, 1.2254", \
            "0.029846, 0.1039, 0.16635, 0.27103, 0.446, 0.73772, 1.225", \
            "0.042963, 0.11429, 0.16944, 0.27111, 0.44644, 0.73815, 1.2254", \
            "0.062847, 0.15102, 0.19479, 0.28168, 0.44684, 0.7382, 1.2239", \
            "0.095143, 0.22373, 0.27264, 0.34172, 0.47861, 0.74409, 1.2238", \
            "0.14687, 0.33519, 0.40751, 0.49756, 0.6157, 0.82803, 1.2511", \
            "0.23525, 0.50476, 0.61283, 0.74837, 0.91616, 1.1287, 1.4602" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          values ( \
            "0.019384, 0.070594, 0.10539, 0.16281, 0.25887, 0.41892, 0.6858", \
            "0.041355, 0.10548, 0.14035, 0.19784, 0.29391, 0.45399, 0.72087", \
            "0.05352, 0.14048, 0.1755, 0.23291, 0.32901, 0.48908, 0.75573", \
            "0.070113, 0.19715, 0.24405, 0.30393, 0.39979, 0.55962, 0.82632", \
            "0.092031, 0.27751, 0.34773, 0.43435, 0.54252, 0.70197, 0.96817", \
            "0.12026, 0.38652, 0.49164, 0.62232, 0.78466, 0.98478, 1.2532", \
            "0.1561, 0.53046, 0.68449, 0.87953, 1.125, 1.4276, 1.7993" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          values ( \
            "0.0091715, 0.076585, 0.12361, 0.20143, 0.33177, 0.54903, 0.91106", \
            "0.025047, 0.07819, 0.12364, 0.20148, 0.33181, 0.54894, 0.91084", \
            "0.037557, 0.08975, 0.12862, 0.20178, 0.33186, 0.54889, 0.91099", \
            "0.057348, 0.12723, 0.15639, 0.21623, 0.3344, 0.54905, 0.91097", \
            "0.089022, 0.19419, 0.23233, 0.28142, 0.37321, 0.56052, 0.91094", \
            "0.14124, 0.30036, 0.35843, 0.42836, 0.51835, 0.65882, 0.9518", \
            "0.22974, 0.46578, 0.55551, 0.66299, 0.79657, 0.96126, 1.1862" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          values ( \
            "0.0049213, 0.005386, 0.0054082, 0.0054111, 0.0053769, 0.0053266, 0.0052488", \
            "0.0048792, 0.0051167, 0.0051973, 0.0052556, 0.0052767, 0.0052559, 0.0052044", \
            "0.0050649, 0.0050513, 0.0051098, 0.0051724, 0.0052094, 0.0051962, 0.0051684", \
            "0.0055604, 0.0051586, 0.0051287, 0.0051312, 0.0051462, 0.0051339, 0.0051159", \
            "0.0067233, 0.0057214, 0.0055347, 0.0053557, 0.0052396, 0.005168, 0.0050988", \
            "0.0092867, 0.0073074, 0.0068422, 0.0064035, 0.0059432, 0.0055867, 0.0053274", \
            "0.014705, 0.011261, 0.010289, 0.0092999, 0.0083365, 0.0073703, 0.0064732" \
          );
        }
        fall_power (POWER_7x7ds1) {
          values ( \
            "-0.0013338, -0.00084305, -0.00080676, -0.00078526, -0.00076821, -0.00075919, -0.00075604", \
            "-0.0014774, -0.001093, -0.00098897, -0.000908, -0.00084969, -0.00081155, -0.00078714", \
            "-0.0013114, -0.0011818, -0.0010791, -0.00097728, -0.00090311, -0.00084721, -0.00081014", \
            "-0.00083973, -0.0011285, -0.0010933, -0.0010274, -0.00094611, -0.00088295, -0.00083684", \
            "0.00030954, -0.00064464, -0.0007731, -0.00084758, -0.00086695, -0.00083501, -0.00082356", \
            "0.002869, 0.00086949, 0.00043577, 6.5577e-05, -0.00024727, -0.00044463, -0.00056535", \
            "0.008252, 0.0047458, 0.003785, 0.0028272, 0.0019333, 0.001166, 0.00056707" \
          );
        }
      }
    }
  }
