/* Written by Crell from its own ngspice runs; header from the kit's Liberty. */
library ("crell_xor2__tt_125C_1v80") {
  technology ( \
    "cmos" \
  );
  delay_model : "table_lookup";
  bus_naming_style : "%s[%d]";
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit ( \
    1.0, \
    "pf" \
  );
  default_cell_leakage_power : 0.0;
  default_fanout_load : 1.0;
  default_inout_pin_cap : 0.0;
  default_input_pin_cap : 0.0;
  default_max_transition : 1.5;
  default_output_pin_cap : 0.0;
  default_leakage_power_density : 0.0;
  voltage_map ( \
    "VSS", \
    0.0 \
  );
  voltage_map ( \
    "KAPWR", \
    1.8 \
  );
  voltage_map ( \
    "LOWLVPWR", \
    1.8 \
  );
  voltage_map ( \
    "VGND", \
    0.0 \
  );
  voltage_map ( \
    "VNB", \
    0.0 \
  );
  voltage_map ( \
    "VPB", \
    1.8 \
  );
  voltage_map ( \
    "VPWR", \
    1.8 \
  );
  voltage_map ( \
    "VPWRIN", \
    1.8 \
  );
  input_threshold_pct_fall : 50.0;
  input_threshold_pct_rise : 50.0;
  nom_process : 1.0;
  nom_temperature : 125.0;
  nom_voltage : 1.8;
  output_threshold_pct_fall : 50.0;
  output_threshold_pct_rise : 50.0;
  slew_derate_from_library : 1.0;
  slew_lower_threshold_pct_fall : 20.0;
  slew_lower_threshold_pct_rise : 20.0;
  slew_upper_threshold_pct_fall : 80.0;
  slew_upper_threshold_pct_rise : 80.0;
  default_operating_conditions : "tt_125C_1v80";
  operating_conditions ("tt_125C_1v80") {
    process : 1.0;
    voltage : 1.8;
    temperature : 125.0;
    tree_type : "balanced_tree";
  }
  lu_table_template ("crell_delay_template") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
    );
    index_2 ( \
      "0.0005, 0.001129, 0.002551, 0.005762, 0.01302, 0.0294, 0.06641, 0.15" \
    );
  }
  cell ("crell_xor2") {
    area : 6.3802;
    cell_leakage_power : 64.481;
    leakage_power () {
      value : 60.356;
      when : "!A&!B";
    }
    leakage_power () {
      value : 23.6743;
      when : "!A&B";
    }
    leakage_power () {
      value : 23.6743;
      when : "A&!B";
    }
    leakage_power () {
      value : 150.219;
      when : "A&B";
    }
    pg_pin ("VGND") {
      pg_type : primary_ground;
      related_bias_pin : "VNB";
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : nwell;
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      related_bias_pin : "VPB";
      voltage_name : "VPWR";
    }
    pin ("A") {
      direction : input;
      capacitance : 0.00364309;
      rise_capacitance : 0.00364579;
      fall_capacitance : 0.00364039;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00360561;
      rise_capacitance : 0.00362527;
      fall_capacitance : 0.00358596;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : output;
      function : "!((!A&!B)|(A&B))";
      max_capacitance : 0.0869817;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("crell_delay_template") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001129, 0.002551, 0.005762, 0.01302, 0.0294, 0.06641, 0.15" \
          );
          values ( \
            "0.0979997, 0.10432, 0.118493, 0.150505, 0.22359, 0.390127, 0.76817, 1.62321", \
            "0.100358, 0.106703, 0.120916, 0.152968, 0.226067, 0.392576, 0.770605, 1.62562", \
            "0.10445, 0.110855, 0.125176, 0.157362, 0.230533, 0.397057, 0.775046, 1.62998", \
            "0.111206, 0.117733, 0.132283, 0.164779, 0.238196, 0.404779, 0.78274, 1.63763", \
            "0.121058, 0.127724, 0.142529, 0.175427, 0.249229, 0.415979, 0.793926, 1.64878", \
            "0.133306, 0.140146, 0.155271, 0.188602, 0.262883, 0.429933, 0.807869, 1.66272", \
            "0.148938, 0.156003, 0.171527, 0.205376, 0.279737, 0.447255, 0.825378, 1.68008", \
            "0.168054, 0.175331, 0.19113, 0.225519, 0.301346, 0.468722, 0.847164, 1.70198", \
            "0.191456, 0.199199, 0.215641, 0.250612, 0.32697, 0.496489, 0.874514, 1.72951", \
            "0.218548, 0.22727, 0.245345, 0.281915, 0.359268, 0.529971, 0.910948, 1.76494" \
          );
        }
        rise_transition ("crell_delay_template") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001129, 0.002551, 0.005762, 0.01302, 0.0294, 0.06641, 0.15" \
          );
          values ( \
            "0.0639648, 0.0734094, 0.094944, 0.143556, 0.253503, 0.501261, 1.06099, 2.32343", \
            "0.0639526, 0.073435, 0.0949408, 0.143555, 0.253529, 0.501241, 1.06098, 2.32367", \
            "0.0639612, 0.0734257, 0.0949449, 0.143555, 0.253528, 0.501369, 1.06139, 2.32375", \
            "0.0640445, 0.073506, 0.0949671, 0.143528, 0.25353, 0.501258, 1.06126, 2.32389", \
            "0.0642823, 0.073673, 0.0950514, 0.143571, 0.253359, 0.501265, 1.06127, 2.32355", \
            "0.0626061, 0.0721357, 0.0938567, 0.143112, 0.253516, 0.501242, 1.06068, 2.32375", \
            "0.0593453, 0.068808, 0.0904854, 0.139979, 0.250934, 0.501465, 1.06136, 2.32409", \
            "0.0592718, 0.0682466, 0.0890622, 0.13718, 0.248184, 0.497719, 1.06083, 2.32344", \
            "0.0636687, 0.0720268, 0.0916652, 0.138005, 0.246487, 0.495414, 1.05708, 2.32476", \
            "0.0743795, 0.0820455, 0.100104, 0.143809, 0.249304, 0.495459, 1.0556, 2.3214" \
          );
        }
        cell_fall ("crell_delay_template") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001129, 0.002551, 0.005762, 0.01302, 0.0294, 0.06641, 0.15" \
          );
          values ( \
            "0.0861987, 0.0904582, 0.0999128, 0.120812, 0.167352, 0.271694, 0.50683, 1.03744", \
            "0.0884702, 0.0927313, 0.102186, 0.123085, 0.169616, 0.273939, 0.509059, 1.03963", \
            "0.0927741, 0.0970376, 0.106494, 0.127387, 0.173894, 0.278174, 0.51327, 1.04383", \
            "0.100451, 0.104744, 0.11423, 0.135138, 0.181619, 0.285844, 0.520878, 1.05141", \
            "0.112217, 0.116567, 0.126133, 0.147114, 0.193606, 0.297756, 0.532732, 1.06313", \
            "0.127152, 0.131578, 0.141446, 0.162701, 0.209275, 0.313362, 0.548193, 1.0786", \
            "0.145045, 0.149777, 0.159978, 0.181676, 0.228196, 0.332244, 0.566913, 1.09711", \
            "0.166424, 0.171383, 0.182001, 0.20435, 0.251914, 0.355891, 0.589894, 1.11992", \
            "0.193184, 0.198471, 0.209694, 0.232988, 0.281556, 0.386475, 0.620362, 1.14943", \
            "0.225795, 0.231603, 0.243847, 0.268876, 0.319863, 0.427088, 0.662395, 1.19059" \
          );
        }
        fall_transition ("crell_delay_template") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001129, 0.002551, 0.005762, 0.01302, 0.0294, 0.06641, 0.15" \
          );
          values ( \
            "0.052895, 0.0585047, 0.0710134, 0.0990158, 0.16216, 0.305003, 0.627382, 1.35474", \
            "0.0528807, 0.0585009, 0.0710176, 0.0990087, 0.162214, 0.305004, 0.62742, 1.35439", \
            "0.052877, 0.0584975, 0.0710115, 0.0990096, 0.162216, 0.30492, 0.627475, 1.35473", \
            "0.0529162, 0.0585183, 0.0710291, 0.099011, 0.162217, 0.305054, 0.627409, 1.35464", \
            "0.0533926, 0.0589239, 0.0713181, 0.0991642, 0.162255, 0.304971, 0.627485, 1.35444", \
            "0.0526641, 0.0583135, 0.0708156, 0.0988133, 0.162382, 0.305076, 0.627461, 1.35474", \
            "0.0514145, 0.0570312, 0.0694798, 0.0973664, 0.160821, 0.30398, 0.627465, 1.35452", \
            "0.0532935, 0.0588693, 0.0711102, 0.0981574, 0.159766, 0.302437, 0.625805, 1.3544", \
            "0.0577706, 0.0633594, 0.0754889, 0.102063, 0.16236, 0.302108, 0.624278, 1.3527", \
            "0.0660473, 0.0717346, 0.0839734, 0.110416, 0.169842, 0.307136, 0.624675, 1.3514" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("crell_delay_template") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001129, 0.002551, 0.005762, 0.01302, 0.0294, 0.06641, 0.15" \
          );
          values ( \
            "0.0265882, 0.0316673, 0.0463083, 0.0810655, 0.156487, 0.325113, 0.704446, 1.56003", \
            "0.0283232, 0.0333204, 0.0478194, 0.0828173, 0.158446, 0.327239, 0.706663, 1.56231", \
            "0.0320067, 0.0368086, 0.0508386, 0.0859679, 0.161776, 0.330758, 0.710284, 1.56607", \
            "0.038449, 0.0438314, 0.0569843, 0.0918947, 0.16765, 0.33679, 0.716437, 1.57237", \
            "0.045439, 0.0523286, 0.0686224, 0.103132, 0.178317, 0.347294, 0.726994, 1.58289", \
            "0.0531375, 0.061837, 0.0824038, 0.123698, 0.197706, 0.365833, 0.745157, 1.60083", \
            "0.0619052, 0.0726224, 0.0979572, 0.149477, 0.233407, 0.399198, 0.77699, 1.63191", \
            "0.0717965, 0.0851128, 0.116079, 0.178939, 0.282839, 0.460443, 0.834537, 1.68706", \
            "0.081899, 0.098759, 0.137268, 0.213761, 0.339381, 0.558909, 0.939983, 1.78625", \
            "0.0902845, 0.111902, 0.160429, 0.255396, 0.405588, 0.673892, 1.12761, 1.96732" \
          );
        }
        rise_transition ("crell_delay_template") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001129, 0.002551, 0.005762, 0.01302, 0.0294, 0.06641, 0.15" \
          );
          values ( \
            "0.0421015, 0.0543385, 0.0792007, 0.132805, 0.249948, 0.501605, 1.06147, 2.32384", \
            "0.0415655, 0.0539374, 0.0789125, 0.132651, 0.24996, 0.501604, 1.06147, 2.32344", \
            "0.0416982, 0.0536258, 0.0783801, 0.132271, 0.249678, 0.5016, 1.0609, 2.32411", \
            "0.0460267, 0.0571106, 0.0798854, 0.131459, 0.249395, 0.501594, 1.06097, 2.32505", \
            "0.0571526, 0.0669645, 0.0878356, 0.135229, 0.248269, 0.501374, 1.06114, 2.324", \
            "0.0685418, 0.0829536, 0.105834, 0.149304, 0.253435, 0.501413, 1.06136, 2.32424", \
            "0.0861154, 0.102494, 0.130518, 0.180089, 0.275453, 0.504613, 1.06128, 2.3242", \
            "0.115674, 0.133662, 0.165291, 0.223362, 0.325743, 0.537236, 1.0617, 2.32372", \
            "0.164289, 0.183859, 0.218778, 0.28464, 0.406574, 0.622062, 1.09625, 2.32503", \
            "0.24367, 0.264841, 0.303511, 0.377169, 0.518972, 0.774513, 1.22312, 2.34817" \
          );
        }
        cell_fall ("crell_delay_template") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001129, 0.002551, 0.005762, 0.01302, 0.0294, 0.06641, 0.15" \
          );
          values ( \
            "0.0266524, 0.0307203, 0.039861, 0.06047, 0.106824, 0.210952, 0.445886, 0.976327", \
            "0.0287595, 0.0328677, 0.0420989, 0.0628419, 0.109324, 0.213539, 0.44853, 0.978969", \
            "0.0327118, 0.0368169, 0.0460884, 0.0669532, 0.113582, 0.217928, 0.452976, 0.983494", \
            "0.0397031, 0.0441339, 0.0532899, 0.0741669, 0.120919, 0.225392, 0.460536, 0.991115", \
            "0.04808, 0.0538254, 0.065342, 0.0870887, 0.133797, 0.238332, 0.473547, 1.00414", \
            "0.0577613, 0.0651024, 0.0798553, 0.107756, 0.156741, 0.261074, 0.496261, 1.02686", \
            "0.0691059, 0.0784677, 0.0971768, 0.132809, 0.194764, 0.301535, 0.536256, 1.06664", \
            "0.082245, 0.094268, 0.118162, 0.163429, 0.242507, 0.372431, 0.607222, 1.13669", \
            "0.0969626, 0.112399, 0.143147, 0.20085, 0.301616, 0.466979, 0.733905, 1.26066", \
            "0.112764, 0.132608, 0.172067, 0.245719, 0.374578, 0.584446, 0.924155, 1.4808" \
          );
        }
        fall_transition ("crell_delay_template") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001129, 0.002551, 0.005762, 0.01302, 0.0294, 0.06641, 0.15" \
          );
          values ( \
            "0.0228659, 0.0283751, 0.0409539, 0.0693235, 0.132793, 0.275262, 0.59681, 1.32323", \
            "0.0228299, 0.0283539, 0.0409476, 0.0693025, 0.132811, 0.275201, 0.5968, 1.32308", \
            "0.0229399, 0.0282529, 0.0409033, 0.0693101, 0.132784, 0.27526, 0.596777, 1.3233", \
            "0.0262467, 0.0308134, 0.0419846, 0.0691899, 0.132787, 0.275211, 0.59681, 1.32322", \
            "0.0335462, 0.0387671, 0.0487737, 0.0727268, 0.132793, 0.275208, 0.596767, 1.32309", \
            "0.0439774, 0.0499983, 0.0625156, 0.0860205, 0.139018, 0.275195, 0.596777, 1.3232", \
            "0.0609863, 0.0681401, 0.0828906, 0.110949, 0.161949, 0.282776, 0.596786, 1.3232", \
            "0.0882793, 0.0972079, 0.115387, 0.148687, 0.208125, 0.318176, 0.602858, 1.32307", \
            "0.131911, 0.143424, 0.166653, 0.207788, 0.277771, 0.400153, 0.651845, 1.32508", \
            "0.202686, 0.217693, 0.247744, 0.300157, 0.385526, 0.528848, 0.786925, 1.38263" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("crell_delay_template") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001129, 0.002551, 0.005762, 0.01302, 0.0294, 0.06641, 0.15" \
          );
          values ( \
            "0.101206, 0.108001, 0.123089, 0.156559, 0.231357, 0.399346, 0.778331, 1.63396", \
            "0.103559, 0.110365, 0.125468, 0.158955, 0.233747, 0.401725, 0.78069, 1.63629", \
            "0.107791, 0.114611, 0.129747, 0.163279, 0.238099, 0.406092, 0.785047, 1.64064", \
            "0.115065, 0.121904, 0.137105, 0.170722, 0.245634, 0.413639, 0.792573, 1.64822", \
            "0.125668, 0.132534, 0.147782, 0.181498, 0.256522, 0.424609, 0.803572, 1.65918", \
            "0.138927, 0.145846, 0.161161, 0.19496, 0.270101, 0.438296, 0.817319, 1.67289", \
            "0.155928, 0.162836, 0.178114, 0.211852, 0.287046, 0.455394, 0.834525, 1.69012", \
            "0.176865, 0.183891, 0.199346, 0.233273, 0.308489, 0.476744, 0.855962, 1.71162", \
            "0.202074, 0.209381, 0.225257, 0.259646, 0.335371, 0.503966, 0.882995, 1.73876", \
            "0.231512, 0.2395, 0.256487, 0.292039, 0.368679, 0.5385, 0.918276, 1.77366" \
          );
        }
        rise_transition ("crell_delay_template") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001129, 0.002551, 0.005762, 0.01302, 0.0294, 0.06641, 0.15" \
          );
          values ( \
            "0.0649784, 0.0743559, 0.0956418, 0.144022, 0.253764, 0.501372, 1.06139, 2.32481", \
            "0.0649537, 0.0743527, 0.0956372, 0.14407, 0.253848, 0.501325, 1.0612, 2.32493", \
            "0.0649731, 0.0743594, 0.0956276, 0.144068, 0.253851, 0.501663, 1.06141, 2.32424", \
            "0.0649925, 0.0743718, 0.0956987, 0.144066, 0.25385, 0.501474, 1.06066, 2.32481", \
            "0.065074, 0.0744153, 0.095731, 0.144097, 0.253812, 0.501398, 1.06075, 2.32503", \
            "0.0652949, 0.0745783, 0.0958428, 0.144198, 0.253847, 0.501434, 1.06117, 2.3244", \
            "0.0657462, 0.0749025, 0.0957604, 0.144027, 0.253757, 0.501727, 1.0614, 2.3252", \
            "0.0680406, 0.0769316, 0.0974556, 0.144747, 0.253606, 0.501201, 1.06124, 2.3237", \
            "0.0732783, 0.0817779, 0.101474, 0.147685, 0.255283, 0.501443, 1.06073, 2.32487", \
            "0.0838301, 0.0917545, 0.110253, 0.154447, 0.259732, 0.504641, 1.0615, 2.32406" \
          );
        }
        cell_fall ("crell_delay_template") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001129, 0.002551, 0.005762, 0.01302, 0.0294, 0.06641, 0.15" \
          );
          values ( \
            "0.0952118, 0.099532, 0.109098, 0.130179, 0.176921, 0.281424, 0.516656, 1.04725", \
            "0.0974676, 0.101786, 0.111356, 0.132437, 0.179176, 0.283673, 0.518911, 1.04954", \
            "0.101735, 0.10606, 0.115634, 0.13671, 0.183434, 0.287902, 0.523131, 1.05373", \
            "0.109408, 0.113758, 0.123357, 0.144454, 0.191155, 0.29558, 0.530764, 1.06132", \
            "0.121018, 0.125413, 0.135091, 0.156265, 0.202995, 0.307374, 0.54251, 1.07307", \
            "0.135181, 0.139763, 0.149675, 0.171074, 0.217939, 0.322317, 0.557371, 1.08786", \
            "0.152391, 0.157128, 0.167362, 0.189172, 0.235844, 0.340363, 0.575387, 1.10583", \
            "0.172904, 0.177831, 0.188437, 0.21089, 0.258726, 0.362979, 0.597447, 1.12786", \
            "0.198598, 0.20376, 0.214805, 0.23797, 0.286662, 0.391937, 0.626218, 1.15581", \
            "0.229989, 0.235503, 0.247228, 0.271505, 0.321707, 0.428416, 0.663978, 1.19262" \
          );
        }
        fall_transition ("crell_delay_template") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001129, 0.002551, 0.005762, 0.01302, 0.0294, 0.06641, 0.15" \
          );
          values ( \
            "0.0527229, 0.0583848, 0.0709595, 0.0990514, 0.16226, 0.305017, 0.627362, 1.35453", \
            "0.0527333, 0.0583822, 0.0709689, 0.0990557, 0.162273, 0.304949, 0.627198, 1.35451", \
            "0.0527369, 0.0583727, 0.070972, 0.0990542, 0.162281, 0.304907, 0.627398, 1.35429", \
            "0.052748, 0.0583805, 0.0709877, 0.0990688, 0.162281, 0.305046, 0.627475, 1.35474", \
            "0.052942, 0.0585775, 0.0711221, 0.0991544, 0.162289, 0.305044, 0.627478, 1.35471", \
            "0.0522998, 0.0579654, 0.0705884, 0.0988331, 0.16251, 0.30499, 0.62748, 1.35412", \
            "0.0503686, 0.0560406, 0.0686808, 0.0970333, 0.160567, 0.303992, 0.627395, 1.35422", \
            "0.0510375, 0.0566209, 0.0690519, 0.0966479, 0.158927, 0.301974, 0.625716, 1.35428", \
            "0.0537095, 0.0592156, 0.0714466, 0.09858, 0.160126, 0.300872, 0.62335, 1.35295", \
            "0.0593479, 0.0647395, 0.0766737, 0.103301, 0.163763, 0.303029, 0.622677, 1.35055" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("crell_delay_template") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001129, 0.002551, 0.005762, 0.01302, 0.0294, 0.06641, 0.15" \
          );
          values ( \
            "0.0402675, 0.0463523, 0.0606849, 0.0939227, 0.168882, 0.337039, 0.716121, 1.57171", \
            "0.0418622, 0.0479502, 0.062321, 0.0956431, 0.170701, 0.338933, 0.718057, 1.5736", \
            "0.0451942, 0.0512174, 0.0655384, 0.0989071, 0.174077, 0.342384, 0.72158, 1.57715", \
            "0.0518873, 0.0577087, 0.0717661, 0.104975, 0.180134, 0.348488, 0.727719, 1.58339", \
            "0.0631772, 0.0696641, 0.0836834, 0.116238, 0.191027, 0.359201, 0.738328, 1.59397", \
            "0.0764286, 0.0844588, 0.101939, 0.137068, 0.210656, 0.377977, 0.756649, 1.61201", \
            "0.0919195, 0.101706, 0.123172, 0.166751, 0.246424, 0.4117, 0.78879, 1.64319", \
            "0.110997, 0.122733, 0.148426, 0.201416, 0.300099, 0.473409, 0.846689, 1.69854", \
            "0.135435, 0.149668, 0.180433, 0.243474, 0.363078, 0.575221, 0.952806, 1.79815", \
            "0.167175, 0.184798, 0.222415, 0.297875, 0.439678, 0.697924, 1.14292, 1.98012" \
          );
        }
        rise_transition ("crell_delay_template") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001129, 0.002551, 0.005762, 0.01302, 0.0294, 0.06641, 0.15" \
          );
          values ( \
            "0.0538605, 0.0644673, 0.0880831, 0.140149, 0.253022, 0.501507, 1.06138, 2.32523", \
            "0.0535533, 0.06419, 0.0878965, 0.140047, 0.253004, 0.50141, 1.06138, 2.32463", \
            "0.0529512, 0.0636961, 0.0874958, 0.139803, 0.252972, 0.501333, 1.06139, 2.32407", \
            "0.0548894, 0.0647931, 0.0874092, 0.139315, 0.252828, 0.50143, 1.0614, 2.32524", \
            "0.0629798, 0.0720319, 0.0928327, 0.140913, 0.252543, 0.501429, 1.06114, 2.32471", \
            "0.0774394, 0.0882922, 0.108182, 0.152372, 0.2553, 0.501165, 1.06135, 2.3243", \
            "0.0949457, 0.107408, 0.132951, 0.180241, 0.274718, 0.502906, 1.0614, 2.32418", \
            "0.121028, 0.13559, 0.165452, 0.222726, 0.3232, 0.530407, 1.06111, 2.32478", \
            "0.161316, 0.178182, 0.212827, 0.280119, 0.402109, 0.609314, 1.09154, 2.32491", \
            "0.225015, 0.245118, 0.285539, 0.363403, 0.507543, 0.755665, 1.21171, 2.34702" \
          );
        }
        cell_fall ("crell_delay_template") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001129, 0.002551, 0.005762, 0.01302, 0.0294, 0.06641, 0.15" \
          );
          values ( \
            "0.0346681, 0.0388884, 0.0482064, 0.0688676, 0.115149, 0.219222, 0.454137, 0.98455", \
            "0.0369714, 0.0412625, 0.0507032, 0.0715068, 0.117909, 0.22207, 0.457023, 0.987463", \
            "0.0405002, 0.044847, 0.0544112, 0.0753982, 0.121975, 0.226258, 0.461282, 0.991723", \
            "0.0461875, 0.0506052, 0.0602357, 0.0813743, 0.128158, 0.232605, 0.467734, 0.998249", \
            "0.0536814, 0.0588718, 0.06967, 0.0914367, 0.13842, 0.24307, 0.478338, 1.00896", \
            "0.063051, 0.0694121, 0.0822743, 0.107346, 0.15621, 0.261102, 0.496574, 1.0273", \
            "0.0736549, 0.0818606, 0.0981939, 0.128751, 0.184953, 0.292676, 0.528351, 1.05918", \
            "0.0843911, 0.0951861, 0.116539, 0.155822, 0.224474, 0.346148, 0.584212, 1.1151", \
            "0.0940484, 0.108166, 0.136127, 0.187433, 0.275506, 0.42188, 0.682054, 1.21332", \
            "0.101227, 0.119361, 0.155484, 0.222175, 0.336623, 0.522043, 0.828371, 1.38571" \
          );
        }
        fall_transition ("crell_delay_template") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001129, 0.002551, 0.005762, 0.01302, 0.0294, 0.06641, 0.15" \
          );
          values ( \
            "0.0241004, 0.029546, 0.0418846, 0.0697502, 0.132848, 0.275246, 0.596882, 1.32332", \
            "0.024096, 0.0295393, 0.0418649, 0.0697465, 0.132873, 0.275249, 0.596862, 1.32306", \
            "0.024144, 0.0295613, 0.0418668, 0.0697736, 0.132863, 0.275228, 0.596881, 1.32316", \
            "0.0254976, 0.0305258, 0.042257, 0.0697617, 0.132849, 0.275249, 0.59687, 1.32322", \
            "0.0305711, 0.0353108, 0.0457766, 0.0714699, 0.132883, 0.275213, 0.596759, 1.32333", \
            "0.0394966, 0.0444541, 0.0553293, 0.0790563, 0.136325, 0.275258, 0.59694, 1.32344", \
            "0.05508, 0.0604651, 0.0720699, 0.096733, 0.149888, 0.280115, 0.596784, 1.32319", \
            "0.0809932, 0.0872295, 0.100431, 0.127295, 0.181972, 0.301494, 0.601692, 1.32311", \
            "0.122705, 0.130306, 0.14619, 0.1776, 0.237006, 0.35728, 0.63196, 1.32568", \
            "0.187308, 0.197248, 0.217579, 0.256729, 0.326489, 0.455254, 0.721978, 1.36375" \
          );
        }
      }
    }
  }
}
