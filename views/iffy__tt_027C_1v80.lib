/* iffy__tt_027C_1v80: iffy-taps cells on sky130A, characterized by
   `tclsh iffy.tcl char all -corner tt` from Magic-extracted netlists
   (with coupling caps) in one ngspice session; models libs.tech/combined/sky130.lib.spice,
   section tt. Inputs driven by the edge of a
   chain of our own inv_2 stretched to each slew index; pin capacitance is the charge a pin
   takes up to its edge's 50% point over VDD/2. Generated: do not edit. */
library ("iffy__tt_027C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_derate_from_library : 1.0;
    nom_process : 1.0;
    nom_voltage : 1.80;
    nom_temperature : 27.0;
    operating_conditions ("tt_027C_1v80") {
        process : 1.0;
        voltage : 1.80;
        temperature : 27.0;
    }
    default_operating_conditions : "tt_027C_1v80";
    default_max_transition : 1.500000;
    default_cell_leakage_power : 0.0;
    default_fanout_load : 1.0;
    default_input_pin_cap : 0.0;
    default_output_pin_cap : 0.0;
    default_inout_pin_cap : 0.0;
    voltage_map (VPWR, 1.80);
    voltage_map (VGND, 0.0);
    voltage_map (VPB, 1.80);
    voltage_map (VNB, 0.0);
    lu_table_template ("delay_9x9") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("0.010000, 0.020000, 0.040000, 0.080000, 0.150000, 0.300000, 0.550000, 0.900000, 1.500000");
        index_2("0.00050000, 0.00100000, 0.00200000, 0.00400000, 0.00800000, 0.01600000, 0.03200000, 0.06400000, 0.12000000");
    }
    power_lut_template ("energy_9x9") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1("0.010000, 0.020000, 0.040000, 0.080000, 0.150000, 0.300000, 0.550000, 0.900000, 1.500000");
        index_2("0.00050000, 0.00100000, 0.00200000, 0.00400000, 0.00800000, 0.01600000, 0.03200000, 0.06400000, 0.12000000");
    }
    lu_table_template ("constraint_3x3") {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1("0.010000, 0.300000, 1.500000");
        index_2("0.010000, 0.300000, 1.500000");
    }
    lu_table_template ("width_3") {
        variable_1 : related_pin_transition;
        index_1("0.010000, 0.300000, 1.500000");
    }
    power_lut_template ("energy_9") {
        variable_1 : input_transition_time;
        index_1("0.010000, 0.020000, 0.040000, 0.080000, 0.150000, 0.300000, 0.550000, 0.900000, 1.500000");
    }

    cell ("iffy__inv_2") {
        area : 4.7952;
        cell_footprint : "iffy__inv";
        leakage_power () {
            value : 0.00707271;
            when : "!A";
        }
        leakage_power () {
            value : 1.19642000;
            when : "A";
        }
        cell_leakage_power : 0.60174636;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00489644;
            rise_capacitance : 0.00498088;
            fall_capacitance : 0.00481201;
            max_transition : 1.500000;
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.12000000;
            max_transition : 1.500000;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_9x9") {
                    index_1("0.010000, 0.020000, 0.040000, 0.080000, 0.150000, 0.300000, 0.550000, 0.900000, 1.500000");
                    index_2("0.00050000, 0.00100000, 0.00200000, 0.00400000, 0.00800000, 0.01600000, 0.03200000, 0.06400000, 0.12000000");
                    values("0.014793, 0.016272, 0.019152, 0.024645, 0.034973, 0.054994, 0.094401, 0.172731, 0.309532", \
                           "0.018175, 0.019792, 0.022784, 0.028467, 0.039114, 0.059400, 0.098926, 0.177364, 0.314247", \
                           "0.023454, 0.025442, 0.029095, 0.035522, 0.046950, 0.068026, 0.108181, 0.186729, 0.323713", \
                           "0.030449, 0.033286, 0.038336, 0.046731, 0.060516, 0.083833, 0.125847, 0.205753, 0.342796", \
                           "0.038467, 0.042319, 0.049159, 0.060638, 0.078849, 0.107221, 0.153771, 0.237151, 0.376516", \
                           "0.050511, 0.055590, 0.064769, 0.080562, 0.106017, 0.145013, 0.203458, 0.297369, 0.443738", \
                           "0.065901, 0.072238, 0.083759, 0.103813, 0.136985, 0.188870, 0.266362, 0.381067, 0.543923", \
                           "0.083873, 0.091384, 0.105137, 0.129189, 0.169369, 0.233615, 0.331401, 0.474648, 0.664357", \
                           "0.110889, 0.119715, 0.136027, 0.164853, 0.213409, 0.291958, 0.414453, 0.597410, 0.833516");
                }
                cell_fall ("delay_9x9") {
                    index_1("0.010000, 0.020000, 0.040000, 0.080000, 0.150000, 0.300000, 0.550000, 0.900000, 1.500000");
                    index_2("0.00050000, 0.00100000, 0.00200000, 0.00400000, 0.00800000, 0.01600000, 0.03200000, 0.06400000, 0.12000000");
                    values("0.011959, 0.012967, 0.014849, 0.018254, 0.024373, 0.035717, 0.057987, 0.102408, 0.180089", \
                           "0.014466, 0.015700, 0.017936, 0.021956, 0.029008, 0.041496, 0.064224, 0.108657, 0.186344", \
                           "0.017649, 0.019275, 0.022260, 0.027332, 0.035825, 0.050266, 0.075587, 0.121242, 0.198902", \
                           "0.021194, 0.023421, 0.027503, 0.034332, 0.045574, 0.063317, 0.092656, 0.143694, 0.224180", \
                           "0.024377, 0.027314, 0.032639, 0.041825, 0.056564, 0.079654, 0.115295, 0.173601, 0.262851", \
                           "0.026458, 0.030597, 0.038000, 0.050414, 0.070566, 0.101968, 0.149582, 0.222007, 0.325580", \
                           "0.024697, 0.030198, 0.040031, 0.056657, 0.083189, 0.124232, 0.186645, 0.279917, 0.405204", \
                           "0.018166, 0.024950, 0.037191, 0.058041, 0.091572, 0.142926, 0.220608, 0.336317, 0.490025", \
                           "0.002915, 0.011058, 0.026018, 0.051982, 0.094316, 0.159787, 0.257267, 0.403263, 0.594466");
                }
                rise_transition ("delay_9x9") {
                    index_1("0.010000, 0.020000, 0.040000, 0.080000, 0.150000, 0.300000, 0.550000, 0.900000, 1.500000");
                    index_2("0.00050000, 0.00100000, 0.00200000, 0.00400000, 0.00800000, 0.01600000, 0.03200000, 0.06400000, 0.12000000");
                    values("0.010267, 0.012119, 0.015594, 0.022737, 0.036979, 0.065767, 0.123651, 0.239480, 0.442183", \
                           "0.011999, 0.013572, 0.017037, 0.023812, 0.037830, 0.066181, 0.123678, 0.239479, 0.442194", \
                           "0.015870, 0.017741, 0.020823, 0.027442, 0.040753, 0.068327, 0.124748, 0.239604, 0.442194", \
                           "0.023216, 0.025322, 0.029101, 0.035766, 0.048549, 0.074784, 0.129545, 0.241972, 0.442692", \
                           "0.032953, 0.035823, 0.041001, 0.049482, 0.063502, 0.089182, 0.141172, 0.250477, 0.447164", \
                           "0.048720, 0.052623, 0.059901, 0.072088, 0.091251, 0.120794, 0.172474, 0.275875, 0.466358", \
                           "0.070822, 0.075772, 0.084841, 0.100824, 0.126821, 0.166364, 0.225407, 0.328140, 0.509259", \
                           "0.099733, 0.105270, 0.115712, 0.134625, 0.166704, 0.217128, 0.291196, 0.403460, 0.581367", \
                           "0.147598, 0.153568, 0.165186, 0.186836, 0.224957, 0.287825, 0.383709, 0.521771, 0.711480");
                }
                fall_transition ("delay_9x9") {
                    index_1("0.010000, 0.020000, 0.040000, 0.080000, 0.150000, 0.300000, 0.550000, 0.900000, 1.500000");
                    index_2("0.00050000, 0.00100000, 0.00200000, 0.00400000, 0.00800000, 0.01600000, 0.03200000, 0.06400000, 0.12000000");
                    values("0.006070, 0.006901, 0.008817, 0.012313, 0.019188, 0.033321, 0.062062, 0.120191, 0.221974", \
                           "0.007465, 0.008449, 0.010397, 0.014410, 0.021580, 0.035327, 0.063038, 0.120252, 0.221967", \
                           "0.010715, 0.011643, 0.014026, 0.018016, 0.025664, 0.040260, 0.067788, 0.122622, 0.222286", \
                           "0.015255, 0.016844, 0.019937, 0.024814, 0.033260, 0.048649, 0.077684, 0.132683, 0.228012", \
                           "0.022540, 0.024692, 0.028223, 0.034477, 0.045170, 0.062359, 0.092899, 0.150446, 0.246332", \
                           "0.035815, 0.038533, 0.043307, 0.051594, 0.065290, 0.087353, 0.122584, 0.183696, 0.284319", \
                           "0.055351, 0.058935, 0.065258, 0.075789, 0.092997, 0.120660, 0.164445, 0.233797, 0.340012", \
                           "0.080554, 0.084809, 0.092604, 0.105845, 0.126980, 0.160289, 0.212615, 0.295440, 0.411468", \
                           "0.121806, 0.126697, 0.135889, 0.152175, 0.178936, 0.219928, 0.283735, 0.382315, 0.521140");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_9x9") {
                    index_1("0.010000, 0.020000, 0.040000, 0.080000, 0.150000, 0.300000, 0.550000, 0.900000, 1.500000");
                    index_2("0.00050000, 0.00100000, 0.00200000, 0.00400000, 0.00800000, 0.01600000, 0.03200000, 0.06400000, 0.12000000");
                    values("0.01430201, 0.01524418, 0.01708830, 0.02067012, 0.02757096, 0.04087944, 0.06703848, 0.11902500, 0.20981520", \
                           "0.01423026, 0.01512074, 0.01689012, 0.02037924, 0.02722662, 0.04062222, 0.06690438, 0.11899080, 0.20984220", \
                           "0.01411558, 0.01495676, 0.01664406, 0.02001456, 0.02674332, 0.04008132, 0.06643134, 0.11863260, 0.20957400", \
                           "0.01446334, 0.01526328, 0.01687212, 0.02011986, 0.02668032, 0.03983058, 0.06607710, 0.11831580, 0.20934540", \
                           "0.01532437, 0.01608885, 0.01764126, 0.02076138, 0.02712780, 0.04002714, 0.06601572, 0.11809800, 0.20911500", \
                           "0.01753650, 0.01823238, 0.01966518, 0.02263176, 0.02874906, 0.04128030, 0.06680988, 0.11842020, 0.20914380", \
                           "0.02162916, 0.02223396, 0.02351520, 0.02624994, 0.03204594, 0.04415508, 0.06910146, 0.11999880, 0.21007440", \
                           "0.02769408, 0.02820528, 0.02931894, 0.03178026, 0.03718908, 0.04879530, 0.07310268, 0.12316680, 0.21236040", \
                           "0.03843612, 0.03884778, 0.03976110, 0.04185936, 0.04669362, 0.05753862, 0.08091630, 0.12980700, 0.21766320");
                }
                fall_power ("energy_9x9") {
                    index_1("0.010000, 0.020000, 0.040000, 0.080000, 0.150000, 0.300000, 0.550000, 0.900000, 1.500000");
                    index_2("0.00050000, 0.00100000, 0.00200000, 0.00400000, 0.00800000, 0.01600000, 0.03200000, 0.06400000, 0.12000000");
                    values("-0.00473071, -0.00539975, -0.00680758, -0.00978338, -0.01602419, -0.02880196, -0.05462066, -0.10640608, -0.19709741", \
                           "-0.00518096, -0.00585650, -0.00724910, -0.01017234, -0.01630516, -0.02898612, -0.05472238, -0.10645891, -0.19712545", \
                           "-0.00554792, -0.00625565, -0.00769160, -0.01062576, -0.01670497, -0.02926814, -0.05489401, -0.10655021, -0.19717295", \
                           "-0.00567484, -0.00643541, -0.00796399, -0.01098252, -0.01712641, -0.02964703, -0.05515945, -0.10670650, -0.19725953", \
                           "-0.00525847, -0.00609133, -0.00776878, -0.01100020, -0.01732190, -0.02995724, -0.05545579, -0.10691438, -0.19738786", \
                           "-0.00351385, -0.00450929, -0.00640397, -0.01000586, -0.01680988, -0.02986600, -0.05561246, -0.10712097, -0.19754941", \
                           "0.00016135, -0.00096827, -0.00312797, -0.00718264, -0.01468223, -0.02859082, -0.05503496, -0.10695013, -0.19752694", \
                           "0.00583090, 0.00457722, 0.00217802, -0.00230695, -0.01053419, -0.02553005, -0.05319011, -0.10599827, -0.19704067", \
                           "0.01601492, 0.01463303, 0.01198157, 0.00700877, -0.00209932, -0.01853073, -0.04822106, -0.10303939, -0.19531504");
                }
            }
        }
    }

    cell ("iffy__buf_2") {
        area : 7.9920;
        cell_footprint : "iffy__buf";
        leakage_power () {
            value : 1.19980000;
            when : "!A";
        }
        leakage_power () {
            value : 0.39325000;
            when : "A";
        }
        cell_leakage_power : 0.79652500;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00194399;
            rise_capacitance : 0.00197669;
            fall_capacitance : 0.00191129;
            max_transition : 1.500000;
        }
        pin ("X") {
            direction : output;
            function : "(A)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.12000000;
            max_transition : 1.500000;
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_9x9") {
                    index_1("0.010000, 0.020000, 0.040000, 0.080000, 0.150000, 0.300000, 0.550000, 0.900000, 1.500000");
                    index_2("0.00050000, 0.00100000, 0.00200000, 0.00400000, 0.00800000, 0.01600000, 0.03200000, 0.06400000, 0.12000000");
                    values("0.059012, 0.061012, 0.064572, 0.070921, 0.082159, 0.102811, 0.142595, 0.221183, 0.358146", \
                           "0.065009, 0.066995, 0.070576, 0.076905, 0.088114, 0.108744, 0.148535, 0.227149, 0.364131", \
                           "0.074876, 0.076912, 0.080588, 0.087001, 0.098286, 0.118952, 0.158757, 0.237396, 0.374416", \
                           "0.089603, 0.091734, 0.095576, 0.102199, 0.113652, 0.134391, 0.174212, 0.252917, 0.389977", \
                           "0.108594, 0.110949, 0.115120, 0.122142, 0.133953, 0.154851, 0.194622, 0.273326, 0.410479", \
                           "0.135644, 0.138489, 0.143398, 0.151432, 0.164290, 0.185806, 0.225631, 0.304206, 0.441337", \
                           "0.164013, 0.167327, 0.173126, 0.182646, 0.197328, 0.220220, 0.260429, 0.338837, 0.475868", \
                           "0.189287, 0.193014, 0.199623, 0.210639, 0.227660, 0.253018, 0.294391, 0.372741, 0.509627", \
                           "0.216624, 0.220757, 0.228260, 0.240991, 0.260918, 0.290276, 0.334572, 0.413633, 0.550593");
                }
                cell_fall ("delay_9x9") {
                    index_1("0.010000, 0.020000, 0.040000, 0.080000, 0.150000, 0.300000, 0.550000, 0.900000, 1.500000");
                    index_2("0.00050000, 0.00100000, 0.00200000, 0.00400000, 0.00800000, 0.01600000, 0.03200000, 0.06400000, 0.12000000");
                    values("0.074304, 0.076276, 0.079866, 0.085873, 0.095658, 0.111305, 0.137298, 0.183774, 0.262022", \
                           "0.078692, 0.080690, 0.084245, 0.090277, 0.100055, 0.115721, 0.141725, 0.188209, 0.266458", \
                           "0.087527, 0.089585, 0.093119, 0.099208, 0.108984, 0.124688, 0.150733, 0.197244, 0.275505", \
                           "0.103774, 0.105870, 0.109463, 0.115623, 0.125541, 0.141411, 0.167654, 0.214324, 0.292629", \
                           "0.128195, 0.130300, 0.134131, 0.140538, 0.150862, 0.167135, 0.193784, 0.240728, 0.319151", \
                           "0.168214, 0.170659, 0.174973, 0.182149, 0.193445, 0.210944, 0.238731, 0.286462, 0.365162", \
                           "0.214934, 0.217783, 0.222793, 0.231159, 0.244380, 0.264181, 0.294169, 0.343486, 0.422754", \
                           "0.261944, 0.265114, 0.270808, 0.280369, 0.295522, 0.318167, 0.351268, 0.403007, 0.483261", \
                           "0.322138, 0.325729, 0.332197, 0.343124, 0.360542, 0.386859, 0.424783, 0.480677, 0.562925");
                }
                rise_transition ("delay_9x9") {
                    index_1("0.010000, 0.020000, 0.040000, 0.080000, 0.150000, 0.300000, 0.550000, 0.900000, 1.500000");
                    index_2("0.00050000, 0.00100000, 0.00200000, 0.00400000, 0.00800000, 0.01600000, 0.03200000, 0.06400000, 0.12000000");
                    values("0.016505, 0.017983, 0.021122, 0.027607, 0.040622, 0.068234, 0.125230, 0.240844, 0.443547", \
                           "0.016405, 0.018008, 0.021264, 0.027686, 0.040699, 0.068256, 0.125243, 0.240847, 0.443547", \
                           "0.017105, 0.018638, 0.022014, 0.028223, 0.041272, 0.068475, 0.125343, 0.240849, 0.443557", \
                           "0.018429, 0.020444, 0.023465, 0.029501, 0.042200, 0.069065, 0.125637, 0.240966, 0.443591", \
                           "0.020908, 0.022719, 0.025691, 0.031644, 0.043875, 0.070045, 0.126025, 0.241172, 0.443735", \
                           "0.025844, 0.027752, 0.030986, 0.036773, 0.048158, 0.072737, 0.127138, 0.241527, 0.443964", \
                           "0.031650, 0.033908, 0.037629, 0.043979, 0.054932, 0.077595, 0.129453, 0.242278, 0.444313", \
                           "0.037327, 0.039937, 0.044649, 0.052018, 0.063602, 0.085117, 0.133745, 0.243800, 0.444897", \
                           "0.045449, 0.048460, 0.053866, 0.062634, 0.076083, 0.097461, 0.142495, 0.247908, 0.446720");
                }
                fall_transition ("delay_9x9") {
                    index_1("0.010000, 0.020000, 0.040000, 0.080000, 0.150000, 0.300000, 0.550000, 0.900000, 1.500000");
                    index_2("0.00050000, 0.00100000, 0.00200000, 0.00400000, 0.00800000, 0.01600000, 0.03200000, 0.06400000, 0.12000000");
                    values("0.015885, 0.017004, 0.019361, 0.023872, 0.031317, 0.045250, 0.072117, 0.127053, 0.226643", \
                           "0.015664, 0.017094, 0.019627, 0.023683, 0.031409, 0.045222, 0.072114, 0.127076, 0.226626", \
                           "0.015795, 0.017132, 0.019571, 0.023986, 0.031631, 0.045338, 0.072195, 0.127107, 0.226639", \
                           "0.016427, 0.017722, 0.020311, 0.024734, 0.032308, 0.045996, 0.072664, 0.127389, 0.226765", \
                           "0.018136, 0.019719, 0.022037, 0.026370, 0.033867, 0.047385, 0.073786, 0.128049, 0.227113", \
                           "0.022290, 0.023746, 0.026357, 0.030728, 0.038283, 0.051554, 0.077116, 0.130172, 0.228152", \
                           "0.028935, 0.030601, 0.033403, 0.038311, 0.046258, 0.059275, 0.083593, 0.134544, 0.230477", \
                           "0.036222, 0.037980, 0.041059, 0.046541, 0.055285, 0.069008, 0.092630, 0.141182, 0.234195", \
                           "0.045909, 0.047798, 0.051247, 0.057293, 0.067216, 0.082601, 0.106538, 0.152290, 0.240855");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_9x9") {
                    index_1("0.010000, 0.020000, 0.040000, 0.080000, 0.150000, 0.300000, 0.550000, 0.900000, 1.500000");
                    index_2("0.00050000, 0.00100000, 0.00200000, 0.00400000, 0.00800000, 0.01600000, 0.03200000, 0.06400000, 0.12000000");
                    values("0.01362280, 0.01446905, 0.01620450, 0.01963314, 0.02643714, 0.03984336, 0.06620616, 0.11836980, 0.20926980", \
                           "0.01353222, 0.01441366, 0.01612638, 0.01951614, 0.02630232, 0.03969450, 0.06606648, 0.11825100, 0.20916540", \
                           "0.01350148, 0.01433277, 0.01600632, 0.01937106, 0.02608722, 0.03944358, 0.06581952, 0.11803500, 0.20897820", \
                           "0.01337596, 0.01421158, 0.01590966, 0.01922526, 0.02590272, 0.03918474, 0.06552738, 0.11778120, 0.20876580", \
                           "0.01341257, 0.01421669, 0.01583838, 0.01915506, 0.02575152, 0.03894336, 0.06523866, 0.11749500, 0.20852460", \
                           "0.01377452, 0.01456889, 0.01618020, 0.01938618, 0.02588274, 0.03896550, 0.06514686, 0.11735640, 0.20841480", \
                           "0.01474630, 0.01551022, 0.01704006, 0.02017458, 0.02658942, 0.03954312, 0.06559074, 0.11770560, 0.20874060", \
                           "0.01642010, 0.01713870, 0.01863756, 0.02171880, 0.02803482, 0.04086666, 0.06677064, 0.11876580, 0.20974140", \
                           "0.01984968, 0.02051388, 0.02192832, 0.02491308, 0.03110292, 0.04377006, 0.06947946, 0.12128400, 0.21213900");
                }
                fall_power ("energy_9x9") {
                    index_1("0.010000, 0.020000, 0.040000, 0.080000, 0.150000, 0.300000, 0.550000, 0.900000, 1.500000");
                    index_2("0.00050000, 0.00100000, 0.00200000, 0.00400000, 0.00800000, 0.01600000, 0.03200000, 0.06400000, 0.12000000");
                    values("0.01854990, 0.01777482, 0.01625292, 0.01328850, 0.00721188, -0.00529452, -0.03084228, -0.08244342, -0.17303508", \
                           "0.01843002, 0.01769004, 0.01618920, 0.01319922, 0.00710208, -0.00541602, -0.03095316, -0.08253720, -0.17312148", \
                           "0.01821708, 0.01743912, 0.01591236, 0.01292958, 0.00681102, -0.00570690, -0.03122640, -0.08279388, -0.17336574", \
                           "0.01808676, 0.01727622, 0.01573182, 0.01271286, 0.00660114, -0.00594432, -0.03146472, -0.08298936, -0.17352684", \
                           "0.01823634, 0.01740492, 0.01579248, 0.01266948, 0.00645516, -0.00611586, -0.03159648, -0.08307072, -0.17356248", \
                           "0.01885464, 0.01797264, 0.01630314, 0.01306296, 0.00672480, -0.00592830, -0.03143466, -0.08286588, -0.17329824", \
                           "0.02044710, 0.01949454, 0.01765980, 0.01424340, 0.00772110, -0.00507564, -0.03066174, -0.08210412, -0.17249994", \
                           "0.02286162, 0.02182050, 0.01985634, 0.01622160, 0.00947286, -0.00349668, -0.02920410, -0.08069328, -0.17108406", \
                           "0.02709036, 0.02598336, 0.02388096, 0.01998450, 0.01287702, -0.00038736, -0.02627838, -0.07787556, -0.16829622");
                }
            }
        }
    }

    cell ("iffy__dfrtp_1") {
        area : 30.3696;
        cell_footprint : "iffy__dfrtp";
        leakage_power () {
                value : 1.02800000;
                when : "!CLK&!D&!RESET_B&!Q";
        }
        leakage_power () {
                value : 10.73460000;
                when : "!CLK&D&!RESET_B&!Q";
        }
        leakage_power () {
                value : 6.87159000;
                when : "CLK&!D&!RESET_B&!Q";
        }
        leakage_power () {
                value : 6.45219000;
                when : "CLK&D&!RESET_B&!Q";
        }
        leakage_power () {
                value : 1.02261000;
                when : "!CLK&!D&RESET_B&!Q";
        }
        leakage_power () {
                value : 19.14390000;
                when : "!CLK&!D&RESET_B&Q";
        }
        leakage_power () {
                value : 1.71279000;
                when : "!CLK&D&RESET_B&!Q";
        }
        leakage_power () {
                value : 14.98500000;
                when : "!CLK&D&RESET_B&Q";
        }
        leakage_power () {
                value : 6.28964000;
                when : "CLK&!D&RESET_B&!Q";
        }
        leakage_power () {
                value : 6.32878000;
                when : "CLK&!D&RESET_B&Q";
        }
        leakage_power () {
                value : 5.93428000;
                when : "CLK&D&RESET_B&!Q";
        }
        leakage_power () {
                value : 6.59418000;
                when : "CLK&D&RESET_B&Q";
        }
        cell_leakage_power : 7.25813000;
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
            clear : "!RESET_B";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("D") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00397287;
            rise_capacitance : 0.00432910;
            fall_capacitance : 0.00361664;
            max_transition : 1.500000;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("constraint_3x3") {
                    index_1("0.010000, 0.300000, 1.500000");
                    index_2("0.010000, 0.300000, 1.500000");
                    values("0.008486, 0.131077, 0.306360", \
                           "-0.067453, 0.045000, 0.209316", \
                           "-0.165605, -0.040835, 0.147314");
                }
                fall_constraint ("constraint_3x3") {
                    index_1("0.010000, 0.300000, 1.500000");
                    index_2("0.010000, 0.300000, 1.500000");
                    values("0.039426, 0.167200, 0.477183", \
                           "-0.018766, 0.094443, 0.380361", \
                           "-0.058281, 0.089038, 0.339429");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint ("constraint_3x3") {
                    index_1("0.010000, 0.300000, 1.500000");
                    index_2("0.010000, 0.300000, 1.500000");
                    values("0.040000, 0.056943, 0.275296", \
                           "0.115896, 0.080625, 0.177441", \
                           "0.205271, 0.124209, 0.067383");
                }
                fall_constraint ("constraint_3x3") {
                    index_1("0.010000, 0.300000, 1.500000");
                    index_2("0.010000, 0.300000, 1.500000");
                    values("0.002000, -0.039525, -0.028834", \
                           "0.045555, -0.040313, -0.063262", \
                           "0.077577, -0.064805, -0.204395");
                }
            }
        }
        pin ("CLK") {
            direction : input;
            clock : true;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00199841;
            rise_capacitance : 0.00202876;
            fall_capacitance : 0.00196807;
            max_transition : 1.500000;
            internal_power () {
                rise_power ("energy_9") {
                    index_1("0.010000, 0.020000, 0.040000, 0.080000, 0.150000, 0.300000, 0.550000, 0.900000, 1.500000");
                    values("0.01962513, 0.01946754, 0.01925271, 0.01912833, 0.01906650, 0.01904634, 0.01949715, 0.02059983, 0.02306907");
                }
                fall_power ("energy_9") {
                    index_1("0.010000, 0.020000, 0.040000, 0.080000, 0.150000, 0.300000, 0.550000, 0.900000, 1.500000");
                    values("0.02597274, 0.02580561, 0.02558124, 0.02534931, 0.02516094, 0.02536389, 0.02618451, 0.02767086, 0.03058803");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : min_pulse_width;
                rise_constraint ("width_3") {
                    index_1("0.010000, 0.300000, 1.500000");
                    values("0.109649, 1.146780, 5.733900");
                }
                fall_constraint ("width_3") {
                    index_1("0.010000, 0.300000, 1.500000");
                    values("0.143554, 0.952305, 4.761520");
                }
            }
        }
        pin ("RESET_B") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00408338;
            rise_capacitance : 0.00406956;
            fall_capacitance : 0.00409720;
            max_transition : 1.500000;
            timing () {
                related_pin : "CLK";
                timing_type : recovery_rising;
                rise_constraint ("constraint_3x3") {
                    index_1("0.010000, 0.300000, 1.500000");
                    index_2("0.010000, 0.300000, 1.500000");
                    values("-0.050398, 0.024046, 0.267256", \
                           "-0.147531, -0.074961, 0.107144", \
                           "-0.271703, -0.200732, -0.042700");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : removal_rising;
                rise_constraint ("constraint_3x3") {
                    index_1("0.010000, 0.300000, 1.500000");
                    index_2("0.010000, 0.300000, 1.500000");
                    values("0.088000, 0.032826, -0.045997", \
                           "0.175520, 0.118418, 0.039346", \
                           "0.291772, 0.232988, 0.152173");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : min_pulse_width;
                fall_constraint ("width_3") {
                    index_1("0.010000, 0.300000, 1.500000");
                    values("0.291302, 0.952305, 4.761520");
                }
            }
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.12000000;
            max_transition : 1.500000;
            timing () {
                related_pin : "CLK";
                timing_sense : non_unate;
                timing_type : rising_edge;
                cell_rise ("delay_9x9") {
                    index_1("0.010000, 0.020000, 0.040000, 0.080000, 0.150000, 0.300000, 0.550000, 0.900000, 1.500000");
                    index_2("0.00050000, 0.00100000, 0.00200000, 0.00400000, 0.00800000, 0.01600000, 0.03200000, 0.06400000, 0.12000000");
                    values("0.189707, 0.194737, 0.203798, 0.219543, 0.246920, 0.295799, 0.386637, 0.563277, 0.870973", \
                           "0.195659, 0.200700, 0.209765, 0.225492, 0.252876, 0.301764, 0.392611, 0.569260, 0.876876", \
                           "0.206301, 0.211342, 0.220364, 0.236131, 0.263510, 0.312396, 0.403255, 0.579827, 0.887544", \
                           "0.222644, 0.227666, 0.236693, 0.252455, 0.279848, 0.328724, 0.419579, 0.596167, 0.903872", \
                           "0.244527, 0.249512, 0.258565, 0.274320, 0.301703, 0.350591, 0.441396, 0.618059, 0.925740", \
                           "0.278264, 0.283294, 0.292340, 0.308105, 0.335478, 0.384388, 0.475213, 0.651686, 0.959551", \
                           "0.316495, 0.321500, 0.330555, 0.346328, 0.373730, 0.422653, 0.513495, 0.690092, 0.997695", \
                           "0.353777, 0.358806, 0.367815, 0.383597, 0.410953, 0.459941, 0.550750, 0.727248, 1.034980", \
                           "0.396808, 0.401796, 0.410847, 0.426563, 0.454033, 0.502938, 0.593766, 0.770378, 1.078000");
                }
                cell_fall ("delay_9x9") {
                    index_1("0.010000, 0.020000, 0.040000, 0.080000, 0.150000, 0.300000, 0.550000, 0.900000, 1.500000");
                    index_2("0.00050000, 0.00100000, 0.00200000, 0.00400000, 0.00800000, 0.01600000, 0.03200000, 0.06400000, 0.12000000");
                    values("0.189247, 0.194787, 0.204739, 0.221370, 0.248300, 0.290017, 0.355558, 0.467837, 0.651092", \
                           "0.195203, 0.200764, 0.210683, 0.227329, 0.254282, 0.296002, 0.361546, 0.473788, 0.657077", \
                           "0.205859, 0.211459, 0.221265, 0.237989, 0.264899, 0.306619, 0.372163, 0.484418, 0.667707", \
                           "0.222164, 0.227752, 0.237660, 0.254294, 0.281203, 0.322917, 0.388456, 0.500731, 0.683991", \
                           "0.243912, 0.249484, 0.259317, 0.275951, 0.302854, 0.344560, 0.410114, 0.522311, 0.705656", \
                           "0.277602, 0.283113, 0.292991, 0.309569, 0.336444, 0.378153, 0.443766, 0.555879, 0.739207", \
                           "0.316384, 0.321901, 0.331785, 0.348306, 0.375155, 0.416816, 0.482360, 0.594635, 0.777949", \
                           "0.354989, 0.360545, 0.370345, 0.386888, 0.413686, 0.455339, 0.520923, 0.633142, 0.816503", \
                           "0.401518, 0.407181, 0.417006, 0.433553, 0.460409, 0.502130, 0.567775, 0.680123, 0.863464");
                }
                rise_transition ("delay_9x9") {
                    index_1("0.010000, 0.020000, 0.040000, 0.080000, 0.150000, 0.300000, 0.550000, 0.900000, 1.500000");
                    index_2("0.00050000, 0.00100000, 0.00200000, 0.00400000, 0.00800000, 0.01600000, 0.03200000, 0.06400000, 0.12000000");
                    values("0.031123, 0.035801, 0.044287, 0.060401, 0.091725, 0.153890, 0.279925, 0.537027, 0.991875", \
                           "0.031162, 0.035757, 0.044237, 0.060338, 0.091815, 0.153717, 0.279819, 0.537015, 0.992039", \
                           "0.031237, 0.035671, 0.044174, 0.060335, 0.091768, 0.153855, 0.279481, 0.537103, 0.992038", \
                           "0.030876, 0.035541, 0.044202, 0.060375, 0.091840, 0.153906, 0.279454, 0.536356, 0.991969", \
                           "0.031059, 0.035815, 0.044295, 0.060351, 0.091724, 0.153695, 0.279528, 0.536766, 0.991927", \
                           "0.030998, 0.035930, 0.044328, 0.060366, 0.091783, 0.153855, 0.279683, 0.536973, 0.991789", \
                           "0.030826, 0.035579, 0.044236, 0.060361, 0.091744, 0.153954, 0.279985, 0.536484, 0.991761", \
                           "0.030952, 0.035763, 0.044193, 0.060373, 0.091844, 0.153793, 0.279305, 0.536451, 0.991896", \
                           "0.031211, 0.035769, 0.044261, 0.060347, 0.091799, 0.153867, 0.279610, 0.536307, 0.991637");
                }
                fall_transition ("delay_9x9") {
                    index_1("0.010000, 0.020000, 0.040000, 0.080000, 0.150000, 0.300000, 0.550000, 0.900000, 1.500000");
                    index_2("0.00050000, 0.00100000, 0.00200000, 0.00400000, 0.00800000, 0.01600000, 0.03200000, 0.06400000, 0.12000000");
                    values("0.033910, 0.038020, 0.045348, 0.057847, 0.078771, 0.112961, 0.175345, 0.300494, 0.526901", \
                           "0.033724, 0.038132, 0.045298, 0.057863, 0.078719, 0.112972, 0.175740, 0.300393, 0.526339", \
                           "0.034021, 0.037837, 0.045142, 0.057895, 0.078782, 0.112990, 0.175955, 0.300725, 0.526553", \
                           "0.033560, 0.037722, 0.045062, 0.057840, 0.078771, 0.112853, 0.175194, 0.300456, 0.526160", \
                           "0.033707, 0.037831, 0.045116, 0.057763, 0.078803, 0.113001, 0.175132, 0.300436, 0.526907", \
                           "0.033864, 0.037938, 0.045141, 0.057777, 0.078743, 0.112734, 0.174584, 0.298891, 0.526131", \
                           "0.033625, 0.037614, 0.045030, 0.057910, 0.078695, 0.112931, 0.175921, 0.300020, 0.526515", \
                           "0.033924, 0.038043, 0.045278, 0.057901, 0.078883, 0.112888, 0.175181, 0.298752, 0.526640", \
                           "0.034685, 0.038563, 0.045928, 0.058429, 0.079236, 0.113284, 0.176251, 0.300200, 0.526893");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("energy_9x9") {
                    index_1("0.010000, 0.020000, 0.040000, 0.080000, 0.150000, 0.300000, 0.550000, 0.900000, 1.500000");
                    index_2("0.00050000, 0.00100000, 0.00200000, 0.00400000, 0.00800000, 0.01600000, 0.03200000, 0.06400000, 0.12000000");
                    values("0.02143017, 0.02224521, 0.02388933, 0.02717343, 0.03373929, 0.04682655, 0.07279101, 0.12486627, 0.21574287", \
                           "0.02142972, 0.02224350, 0.02388852, 0.02716938, 0.03373506, 0.04681980, 0.07278624, 0.12485826, 0.21573486", \
                           "0.02168793, 0.02250729, 0.02414349, 0.02742057, 0.03398769, 0.04707351, 0.07301889, 0.12510909, 0.21598749", \
                           "0.02157669, 0.02238993, 0.02402631, 0.02730699, 0.03386763, 0.04695345, 0.07289595, 0.12498327, 0.21586527", \
                           "0.02147670, 0.02229102, 0.02392560, 0.02720574, 0.03376620, 0.04685166, 0.07278480, 0.12487770, 0.21575070", \
                           "0.02157696, 0.02239110, 0.02402442, 0.02730528, 0.03386268, 0.04694760, 0.07300620, 0.12494646, 0.21583026", \
                           "0.02172483, 0.02253897, 0.02417517, 0.02745261, 0.03401523, 0.04709367, 0.07306893, 0.12514365, 0.21596805", \
                           "0.02187279, 0.02268657, 0.02432151, 0.02760183, 0.03415797, 0.04724073, 0.07324389, 0.12524337, 0.21611997", \
                           "0.02212659, 0.02293875, 0.02457351, 0.02785365, 0.03441141, 0.04748913, 0.07346115, 0.12550113, 0.21634173");
                }
                fall_power ("energy_9x9") {
                    index_1("0.010000, 0.020000, 0.040000, 0.080000, 0.150000, 0.300000, 0.550000, 0.900000, 1.500000");
                    index_2("0.00050000, 0.00100000, 0.00200000, 0.00400000, 0.00800000, 0.01600000, 0.03200000, 0.06400000, 0.12000000");
                    values("0.01727721, 0.01648179, 0.01491057, 0.01177659, 0.00547011, -0.00710937, -0.03306519, -0.08480331, -0.17546553", \
                           "0.01732554, 0.01651572, 0.01492812, 0.01177992, 0.00546192, -0.00730422, -0.03306420, -0.08458038, -0.17546400", \
                           "0.01736001, 0.01654137, 0.01493235, 0.01177047, 0.00545103, -0.00732141, -0.03308625, -0.08456931, -0.17547885", \
                           "0.01749663, 0.01666539, 0.01504503, 0.01187001, 0.00527319, -0.00722043, -0.03300165, -0.08500221, -0.17538417", \
                           "0.01732014, 0.01647666, 0.01488132, 0.01168038, 0.00535104, -0.00742662, -0.03317670, -0.08492544, -0.17559684", \
                           "0.01724346, 0.01640016, 0.01471374, 0.01159524, 0.00519192, -0.00752976, -0.03330828, -0.08501994, -0.17566200", \
                           "0.01718163, 0.01632789, 0.01471329, 0.01150875, 0.00517689, -0.00762579, -0.03337227, -0.08510391, -0.17575641", \
                           "0.01709163, 0.01621953, 0.01464687, 0.01142181, 0.00509283, -0.00774423, -0.03349305, -0.08522991, -0.17585217", \
                           "0.01716849, 0.01626147, 0.01460565, 0.01138473, 0.00500895, -0.00780147, -0.03354993, -0.08525043, -0.17589015");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : positive_unate;
                timing_type : clear;
                cell_fall ("delay_9x9") {
                    index_1("0.010000, 0.020000, 0.040000, 0.080000, 0.150000, 0.300000, 0.550000, 0.900000, 1.500000");
                    index_2("0.00050000, 0.00100000, 0.00200000, 0.00400000, 0.00800000, 0.01600000, 0.03200000, 0.06400000, 0.12000000");
                    values("0.294500, 0.301742, 0.314580, 0.335888, 0.369250, 0.416424, 0.484714, 0.597874, 0.781250", \
                           "0.298353, 0.305591, 0.318361, 0.339735, 0.373099, 0.420271, 0.488579, 0.601720, 0.785097", \
                           "0.306126, 0.313337, 0.326097, 0.347475, 0.380808, 0.428038, 0.496371, 0.609467, 0.792789", \
                           "0.320682, 0.327973, 0.340742, 0.362107, 0.395455, 0.442629, 0.510938, 0.624083, 0.807382", \
                           "0.344560, 0.351814, 0.364658, 0.386028, 0.419435, 0.466596, 0.534905, 0.648045, 0.831362", \
                           "0.390736, 0.398055, 0.411049, 0.432651, 0.466139, 0.513431, 0.581857, 0.695077, 0.878459", \
                           "0.459033, 0.466566, 0.479840, 0.501937, 0.536060, 0.583711, 0.652373, 0.765831, 0.949365", \
                           "0.541474, 0.549348, 0.563264, 0.586296, 0.621367, 0.669774, 0.738913, 0.852764, 1.036440", \
                           "0.660370, 0.669015, 0.684000, 0.708767, 0.745626, 0.795117, 0.865122, 0.979415, 1.163390");
                }
                fall_transition ("delay_9x9") {
                    index_1("0.010000, 0.020000, 0.040000, 0.080000, 0.150000, 0.300000, 0.550000, 0.900000, 1.500000");
                    index_2("0.00050000, 0.00100000, 0.00200000, 0.00400000, 0.00800000, 0.01600000, 0.03200000, 0.06400000, 0.12000000");
                    values("0.051686, 0.056602, 0.065169, 0.079111, 0.099100, 0.128357, 0.184325, 0.302477, 0.528192", \
                           "0.051672, 0.056456, 0.065135, 0.079173, 0.099142, 0.128596, 0.184645, 0.302573, 0.528155", \
                           "0.051703, 0.056408, 0.065206, 0.079162, 0.099114, 0.128741, 0.184301, 0.302336, 0.528132", \
                           "0.051525, 0.056538, 0.065179, 0.079116, 0.099133, 0.128577, 0.184609, 0.302624, 0.528320", \
                           "0.051742, 0.056625, 0.065407, 0.079370, 0.099267, 0.128396, 0.184791, 0.302738, 0.528268", \
                           "0.052663, 0.057575, 0.066304, 0.080287, 0.099976, 0.128527, 0.183444, 0.302243, 0.528478", \
                           "0.055313, 0.060115, 0.068890, 0.082668, 0.102257, 0.130884, 0.185174, 0.303928, 0.528241", \
                           "0.059701, 0.064926, 0.073545, 0.087222, 0.106065, 0.133750, 0.186487, 0.305007, 0.528422", \
                           "0.068521, 0.073776, 0.082275, 0.095742, 0.113141, 0.138224, 0.189060, 0.305562, 0.530099");
                }
            }
            internal_power () {
                related_pin : "RESET_B";
                fall_power ("energy_9x9") {
                    index_1("0.010000, 0.020000, 0.040000, 0.080000, 0.150000, 0.300000, 0.550000, 0.900000, 1.500000");
                    index_2("0.00050000, 0.00100000, 0.00200000, 0.00400000, 0.00800000, 0.01600000, 0.03200000, 0.06400000, 0.12000000");
                    values("0.03899772, 0.03817224, 0.03651372, 0.03322242, 0.02672802, 0.01387008, -0.01187856, -0.06354252, -0.15413832", \
                           "0.03894678, 0.03807180, 0.03635352, 0.03291084, 0.02650698, 0.01364418, -0.01210338, -0.06377130, -0.15436620", \
                           "0.03886668, 0.03794184, 0.03605958, 0.03267216, 0.02615040, 0.01339038, -0.01236348, -0.06403176, -0.15462180", \
                           "0.03864996, 0.03769704, 0.03588084, 0.03246732, 0.02593728, 0.01306458, -0.01258272, -0.06435936, -0.15495120", \
                           "0.03864546, 0.03768048, 0.03585402, 0.03242376, 0.02588310, 0.01300212, -0.01275786, -0.06443298, -0.15502824", \
                           "0.03894732, 0.03797622, 0.03614274, 0.03269466, 0.02613060, 0.01322478, -0.01255050, -0.06422940, -0.15481980", \
                           "0.03984282, 0.03885696, 0.03699162, 0.03350988, 0.02690406, 0.01396242, -0.01183626, -0.06352074, -0.15411114", \
                           "0.04148622, 0.04047408, 0.03857796, 0.03503790, 0.02837214, 0.01537452, -0.01046700, -0.06217002, -0.15276222", \
                           "0.04488624, 0.04383558, 0.04186188, 0.03822138, 0.03145554, 0.01836936, -0.00754002, -0.05928012, -0.14988132");
                }
            }
        }
    }

    cell ("iffy__tapvpwrvgnd_1") {
        area : 1.5984;
        cell_footprint : "iffy__tap";
        dont_touch : true;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
    }

    cell ("iffy__fill_1") {
        area : 1.5984;
        cell_footprint : "iffy__fill";
        dont_touch : true;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
    }
}
