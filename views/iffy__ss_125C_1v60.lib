/* iffy__ss_125C_1v60: iffy-taps cells on sky130A, characterized by
   `tclsh iffy.tcl char all -corner ss` from Magic-extracted netlists
   (with coupling caps) in one ngspice session; models libs.tech/combined/sky130.lib.spice,
   section ss. Inputs driven by the edge of a
   chain of our own inv_2 stretched to each slew index; pin capacitance is the charge a pin
   takes up to its edge's 50% point over VDD/2. Generated: do not edit. */
library ("iffy__ss_125C_1v60") {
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
    nom_voltage : 1.60;
    nom_temperature : 125.0;
    operating_conditions ("ss_125C_1v60") {
        process : 1.0;
        voltage : 1.60;
        temperature : 125.0;
    }
    default_operating_conditions : "ss_125C_1v60";
    default_max_transition : 1.500000;
    default_cell_leakage_power : 0.0;
    default_fanout_load : 1.0;
    default_input_pin_cap : 0.0;
    default_output_pin_cap : 0.0;
    default_inout_pin_cap : 0.0;
    voltage_map (VPWR, 1.60);
    voltage_map (VGND, 0.0);
    voltage_map (VPB, 1.60);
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
            value : 0.04317210;
            when : "!A";
        }
        leakage_power () {
            value : 17.14360000;
            when : "A";
        }
        cell_leakage_power : 8.59338605;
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
            capacitance : 0.00477052;
            rise_capacitance : 0.00482157;
            fall_capacitance : 0.00471946;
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
                    values("0.018900, 0.020812, 0.024441, 0.031157, 0.043867, 0.068439, 0.117008, 0.213776, 0.382938", \
                           "0.022443, 0.024387, 0.028153, 0.035152, 0.048375, 0.073560, 0.122276, 0.219150, 0.388361", \
                           "0.028057, 0.030419, 0.034714, 0.042595, 0.056663, 0.082738, 0.132817, 0.229942, 0.399236", \
                           "0.035499, 0.038772, 0.044479, 0.054296, 0.070859, 0.099438, 0.151470, 0.251276, 0.421070", \
                           "0.042889, 0.047386, 0.055275, 0.068652, 0.089968, 0.123932, 0.180992, 0.284342, 0.458559", \
                           "0.050739, 0.056924, 0.068091, 0.087028, 0.117122, 0.162983, 0.233048, 0.347945, 0.529367", \
                           "0.056501, 0.064479, 0.078944, 0.103844, 0.144338, 0.206224, 0.297796, 0.435611, 0.635151", \
                           "0.059016, 0.068719, 0.086362, 0.116917, 0.167176, 0.245782, 0.362502, 0.532381, 0.761448", \
                           "0.057018, 0.068837, 0.090380, 0.127853, 0.189951, 0.288451, 0.438024, 0.656138, 0.936752");
                }
                cell_fall ("delay_9x9") {
                    index_1("0.010000, 0.020000, 0.040000, 0.080000, 0.150000, 0.300000, 0.550000, 0.900000, 1.500000");
                    index_2("0.00050000, 0.00100000, 0.00200000, 0.00400000, 0.00800000, 0.01600000, 0.03200000, 0.06400000, 0.12000000");
                    values("0.017726, 0.019154, 0.021850, 0.026763, 0.035820, 0.053293, 0.087892, 0.156900, 0.277576", \
                           "0.021373, 0.023015, 0.026131, 0.031823, 0.041948, 0.060223, 0.094918, 0.163969, 0.284664", \
                           "0.026908, 0.028991, 0.032811, 0.039564, 0.051278, 0.071949, 0.108839, 0.178162, 0.298876", \
                           "0.034592, 0.037378, 0.042495, 0.051270, 0.065788, 0.089908, 0.131761, 0.205984, 0.327416", \
                           "0.044126, 0.047810, 0.054435, 0.065874, 0.084815, 0.114657, 0.162956, 0.246144, 0.375944", \
                           "0.058127, 0.063221, 0.072412, 0.088147, 0.113413, 0.153604, 0.215221, 0.313031, 0.460175", \
                           "0.075011, 0.081656, 0.093515, 0.114146, 0.147875, 0.199837, 0.279847, 0.400874, 0.570508", \
                           "0.092866, 0.101284, 0.116352, 0.141805, 0.183575, 0.249249, 0.347630, 0.497155, 0.697269", \
                           "0.116630, 0.127291, 0.146431, 0.178982, 0.231191, 0.313232, 0.438439, 0.623516, 0.871439");
                }
                rise_transition ("delay_9x9") {
                    index_1("0.010000, 0.020000, 0.040000, 0.080000, 0.150000, 0.300000, 0.550000, 0.900000, 1.500000");
                    index_2("0.00050000, 0.00100000, 0.00200000, 0.00400000, 0.00800000, 0.01600000, 0.03200000, 0.06400000, 0.12000000");
                    values("0.013425, 0.015711, 0.020256, 0.029144, 0.046820, 0.082472, 0.154226, 0.297852, 0.549206", \
                           "0.015072, 0.017150, 0.021485, 0.030196, 0.047916, 0.083244, 0.154430, 0.297837, 0.549201", \
                           "0.018907, 0.021169, 0.025278, 0.033635, 0.050720, 0.085783, 0.156203, 0.298476, 0.549203", \
                           "0.026794, 0.029186, 0.033808, 0.042157, 0.058600, 0.092080, 0.161585, 0.302199, 0.550942", \
                           "0.038132, 0.041527, 0.047203, 0.056998, 0.074186, 0.106741, 0.173284, 0.311896, 0.557728", \
                           "0.056569, 0.061131, 0.069391, 0.083226, 0.105096, 0.140598, 0.205608, 0.337694, 0.579094", \
                           "0.080040, 0.086252, 0.097479, 0.116454, 0.146270, 0.191444, 0.262408, 0.391851, 0.622987", \
                           "0.108493, 0.116036, 0.129717, 0.153469, 0.192020, 0.250084, 0.335491, 0.472177, 0.697979", \
                           "0.152680, 0.161654, 0.178184, 0.207255, 0.255658, 0.331168, 0.441634, 0.602223, 0.836278");
                }
                fall_transition ("delay_9x9") {
                    index_1("0.010000, 0.020000, 0.040000, 0.080000, 0.150000, 0.300000, 0.550000, 0.900000, 1.500000");
                    index_2("0.00050000, 0.00100000, 0.00200000, 0.00400000, 0.00800000, 0.01600000, 0.03200000, 0.06400000, 0.12000000");
                    values("0.008950, 0.010365, 0.013125, 0.018710, 0.029834, 0.052414, 0.098266, 0.190152, 0.351013", \
                           "0.010563, 0.012342, 0.015048, 0.021022, 0.031994, 0.053779, 0.098591, 0.190165, 0.351009", \
                           "0.013517, 0.015294, 0.018434, 0.024646, 0.036310, 0.058818, 0.102100, 0.191114, 0.351002", \
                           "0.019376, 0.021291, 0.025099, 0.031875, 0.044175, 0.067844, 0.112697, 0.199048, 0.353830", \
                           "0.027422, 0.030114, 0.034865, 0.043290, 0.057365, 0.082227, 0.128943, 0.218131, 0.368867", \
                           "0.041868, 0.045376, 0.051774, 0.062551, 0.080783, 0.110291, 0.160686, 0.253554, 0.409999", \
                           "0.062540, 0.067056, 0.075292, 0.089402, 0.112100, 0.149148, 0.207818, 0.307480, 0.469072", \
                           "0.089238, 0.094533, 0.104316, 0.121499, 0.149755, 0.193820, 0.264470, 0.376038, 0.545302", \
                           "0.131379, 0.138164, 0.150275, 0.170700, 0.205357, 0.260382, 0.344838, 0.478562, 0.666767");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_9x9") {
                    index_1("0.010000, 0.020000, 0.040000, 0.080000, 0.150000, 0.300000, 0.550000, 0.900000, 1.500000");
                    index_2("0.00050000, 0.00100000, 0.00200000, 0.00400000, 0.00800000, 0.01600000, 0.03200000, 0.06400000, 0.12000000");
                    values("0.01200013, 0.01275526, 0.01421504, 0.01700672, 0.02236496, 0.03278160, 0.05336928, 0.09439200, 0.16609920", \
                           "0.01175520, 0.01247918, 0.01391168, 0.01670560, 0.02210672, 0.03260416, 0.05326880, 0.09434080, 0.16607520", \
                           "0.01152819, 0.01221557, 0.01358704, 0.01631216, 0.02169152, 0.03223360, 0.05297744, 0.09412480, 0.16590400", \
                           "0.01163557, 0.01228682, 0.01359424, 0.01622240, 0.02149136, 0.03196768, 0.05273648, 0.09395360, 0.16579520", \
                           "0.01204448, 0.01266923, 0.01392448, 0.01646096, 0.02158512, 0.03190416, 0.05257328, 0.09378080, 0.16566240", \
                           "0.01319317, 0.01377459, 0.01495680, 0.01737632, 0.02231808, 0.03238448, 0.05277152, 0.09377280, 0.16558400", \
                           "0.01538656, 0.01591552, 0.01700896, 0.01928512, 0.02401968, 0.03378704, 0.05378064, 0.09435840, 0.16586240", \
                           "0.01868336, 0.01915616, 0.02015104, 0.02226944, 0.02676704, 0.03621008, 0.05576512, 0.09579840, 0.16679680", \
                           "0.02458352, 0.02498848, 0.02585744, 0.02775680, 0.03191792, 0.04089952, 0.05984784, 0.09909280, 0.16924800");
                }
                fall_power ("energy_9x9") {
                    index_1("0.010000, 0.020000, 0.040000, 0.080000, 0.150000, 0.300000, 0.550000, 0.900000, 1.500000");
                    index_2("0.00050000, 0.00100000, 0.00200000, 0.00400000, 0.00800000, 0.01600000, 0.03200000, 0.06400000, 0.12000000");
                    values("-0.00345501, -0.00398829, -0.00509962, -0.00745306, -0.01237901, -0.02248520, -0.04287826, -0.08376963, -0.15537714", \
                           "-0.00383454, -0.00435330, -0.00544347, -0.00774602, -0.01259378, -0.02261400, -0.04294802, -0.08380482, -0.15539483", \
                           "-0.00416235, -0.00470715, -0.00581861, -0.00811058, -0.01289370, -0.02282018, -0.04306622, -0.08386402, -0.15542285", \
                           "-0.00430910, -0.00490357, -0.00607398, -0.00843221, -0.01324101, -0.02310960, -0.04325955, -0.08397365, -0.15548235", \
                           "-0.00416126, -0.00479011, -0.00603307, -0.00850558, -0.01343914, -0.02336160, -0.04347515, -0.08411493, -0.15556394", \
                           "-0.00324387, -0.00395240, -0.00532979, -0.00799837, -0.01318146, -0.02335186, -0.04360149, -0.08424755, -0.15565498", \
                           "-0.00122622, -0.00201160, -0.00353508, -0.00644914, -0.01198597, -0.02258422, -0.04322154, -0.08410504, -0.15559669", \
                           "0.00195992, 0.00109757, -0.00056586, -0.00372622, -0.00965949, -0.02079718, -0.04203085, -0.08341225, -0.15519076", \
                           "0.00777723, 0.00682658, 0.00499752, 0.00154261, -0.00489358, -0.01680462, -0.03901808, -0.08138891, -0.15387413");
                }
            }
        }
    }

    cell ("iffy__buf_2") {
        area : 7.9920;
        cell_footprint : "iffy__buf";
        leakage_power () {
            value : 17.16360000;
            when : "!A";
        }
        leakage_power () {
            value : 6.17482000;
            when : "A";
        }
        cell_leakage_power : 11.66921000;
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
            capacitance : 0.00190018;
            rise_capacitance : 0.00192201;
            fall_capacitance : 0.00187835;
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
                    values("0.087321, 0.090105, 0.095102, 0.103809, 0.118808, 0.145287, 0.194851, 0.292058, 0.461435", \
                           "0.094262, 0.097042, 0.102032, 0.110722, 0.125690, 0.152177, 0.201752, 0.298973, 0.468366", \
                           "0.106981, 0.109808, 0.114849, 0.123627, 0.138655, 0.165169, 0.214770, 0.312026, 0.481444", \
                           "0.126896, 0.129834, 0.135118, 0.144161, 0.159488, 0.186225, 0.235975, 0.333297, 0.502743", \
                           "0.154373, 0.157540, 0.163106, 0.172553, 0.188294, 0.215356, 0.265258, 0.362687, 0.532238", \
                           "0.198837, 0.202492, 0.208838, 0.219344, 0.236210, 0.264129, 0.314353, 0.411774, 0.581399", \
                           "0.252332, 0.256621, 0.264118, 0.276425, 0.295440, 0.325180, 0.376262, 0.473758, 0.643335", \
                           "0.309858, 0.314671, 0.323172, 0.337204, 0.358749, 0.391050, 0.443698, 0.541502, 0.711040", \
                           "0.386056, 0.391561, 0.401418, 0.417889, 0.443361, 0.480422, 0.536364, 0.635132, 0.804802");
                }
                cell_fall ("delay_9x9") {
                    index_1("0.010000, 0.020000, 0.040000, 0.080000, 0.150000, 0.300000, 0.550000, 0.900000, 1.500000");
                    index_2("0.00050000, 0.00100000, 0.00200000, 0.00400000, 0.00800000, 0.01600000, 0.03200000, 0.06400000, 0.12000000");
                    values("0.103825, 0.106602, 0.111604, 0.120204, 0.134342, 0.157391, 0.196440, 0.267672, 0.388956", \
                           "0.108932, 0.111707, 0.116704, 0.125279, 0.139428, 0.162498, 0.201557, 0.272798, 0.394089", \
                           "0.118487, 0.121313, 0.126333, 0.134941, 0.149166, 0.172313, 0.211441, 0.282717, 0.404020", \
                           "0.135877, 0.138674, 0.143733, 0.152397, 0.166696, 0.190004, 0.229351, 0.300820, 0.422186", \
                           "0.162134, 0.165021, 0.170218, 0.179094, 0.193683, 0.217375, 0.257135, 0.328819, 0.450295", \
                           "0.205469, 0.208607, 0.214231, 0.223754, 0.239258, 0.264027, 0.304851, 0.377310, 0.499055", \
                           "0.255533, 0.259129, 0.265484, 0.276205, 0.293293, 0.320023, 0.362834, 0.436689, 0.558906", \
                           "0.301775, 0.305848, 0.313063, 0.325212, 0.344421, 0.373792, 0.419393, 0.495392, 0.618361", \
                           "0.351971, 0.356642, 0.364987, 0.378987, 0.401142, 0.434508, 0.484340, 0.563831, 0.688301");
                }
                rise_transition ("delay_9x9") {
                    index_1("0.010000, 0.020000, 0.040000, 0.080000, 0.150000, 0.300000, 0.550000, 0.900000, 1.500000");
                    index_2("0.00050000, 0.00100000, 0.00200000, 0.00400000, 0.00800000, 0.01600000, 0.03200000, 0.06400000, 0.12000000");
                    values("0.023802, 0.026193, 0.030284, 0.038448, 0.054688, 0.088096, 0.157825, 0.300531, 0.551774", \
                           "0.023957, 0.025960, 0.030447, 0.038514, 0.054655, 0.088151, 0.157835, 0.300532, 0.551774", \
                           "0.024637, 0.026905, 0.031028, 0.039083, 0.055108, 0.088363, 0.157903, 0.300540, 0.551774", \
                           "0.026329, 0.028578, 0.032789, 0.040647, 0.056409, 0.089319, 0.158372, 0.300675, 0.551783", \
                           "0.028872, 0.031179, 0.035196, 0.042952, 0.058353, 0.090647, 0.159122, 0.301037, 0.551973", \
                           "0.034131, 0.036535, 0.040775, 0.048450, 0.063078, 0.093820, 0.160697, 0.301630, 0.552320", \
                           "0.041203, 0.044123, 0.048969, 0.057034, 0.071139, 0.099985, 0.164030, 0.302878, 0.552861", \
                           "0.048362, 0.051625, 0.057170, 0.066231, 0.080719, 0.108140, 0.169111, 0.305111, 0.553779", \
                           "0.058678, 0.062432, 0.069174, 0.079956, 0.096130, 0.122649, 0.178972, 0.309755, 0.555903");
                }
                fall_transition ("delay_9x9") {
                    index_1("0.010000, 0.020000, 0.040000, 0.080000, 0.150000, 0.300000, 0.550000, 0.900000, 1.500000");
                    index_2("0.00050000, 0.00100000, 0.00200000, 0.00400000, 0.00800000, 0.01600000, 0.03200000, 0.06400000, 0.12000000");
                    values("0.022142, 0.024178, 0.027630, 0.034197, 0.045785, 0.067499, 0.110289, 0.198243, 0.356769", \
                           "0.022209, 0.024137, 0.027732, 0.034081, 0.045771, 0.067508, 0.110279, 0.198243, 0.356769", \
                           "0.022535, 0.024454, 0.028013, 0.034348, 0.046074, 0.067761, 0.110414, 0.198292, 0.356779", \
                           "0.023060, 0.024943, 0.028592, 0.034965, 0.046633, 0.068295, 0.110883, 0.198616, 0.356924", \
                           "0.024490, 0.026462, 0.030022, 0.036545, 0.048142, 0.069639, 0.111858, 0.199113, 0.357199", \
                           "0.028103, 0.030263, 0.033881, 0.040495, 0.052063, 0.073325, 0.114838, 0.200964, 0.357993", \
                           "0.035016, 0.037062, 0.040896, 0.047751, 0.059312, 0.080144, 0.120607, 0.204731, 0.359991", \
                           "0.043025, 0.045338, 0.049465, 0.056721, 0.068727, 0.089466, 0.128877, 0.210550, 0.363159", \
                           "0.054402, 0.056964, 0.061697, 0.069640, 0.082634, 0.103689, 0.141781, 0.220220, 0.368803");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_9x9") {
                    index_1("0.010000, 0.020000, 0.040000, 0.080000, 0.150000, 0.300000, 0.550000, 0.900000, 1.500000");
                    index_2("0.00050000, 0.00100000, 0.00200000, 0.00400000, 0.00800000, 0.01600000, 0.03200000, 0.06400000, 0.12000000");
                    values("0.01133251, 0.01200189, 0.01334694, 0.01605600, 0.02142256, 0.03198496, 0.05276480, 0.09393920, 0.16574720", \
                           "0.01126757, 0.01194350, 0.01330506, 0.01599328, 0.02134816, 0.03190832, 0.05269952, 0.09388320, 0.16569600", \
                           "0.01119184, 0.01185456, 0.01318589, 0.01585584, 0.02119376, 0.03173680, 0.05253600, 0.09374240, 0.16556960", \
                           "0.01111885, 0.01176966, 0.01309422, 0.01574992, 0.02104400, 0.03154976, 0.05234320, 0.09357440, 0.16542560", \
                           "0.01109166, 0.01173763, 0.01305061, 0.01566128, 0.02090592, 0.03136176, 0.05213648, 0.09338720, 0.16526880", \
                           "0.01130058, 0.01192731, 0.01319698, 0.01576032, 0.02093088, 0.03130672, 0.05202032, 0.09326400, 0.16517600", \
                           "0.01186238, 0.01246955, 0.01371216, 0.01622704, 0.02132384, 0.03160448, 0.05223504, 0.09343200, 0.16534720", \
                           "0.01287893, 0.01346600, 0.01466816, 0.01713120, 0.02215536, 0.03234416, 0.05287264, 0.09399680, 0.16588800", \
                           "0.01486338, 0.01541344, 0.01656288, 0.01895520, 0.02388848, 0.03395744, 0.05435264, 0.09536000, 0.16718720");
                }
                fall_power ("energy_9x9") {
                    index_1("0.010000, 0.020000, 0.040000, 0.080000, 0.150000, 0.300000, 0.550000, 0.900000, 1.500000");
                    index_2("0.00050000, 0.00100000, 0.00200000, 0.00400000, 0.00800000, 0.01600000, 0.03200000, 0.06400000, 0.12000000");
                    values("0.01493507, 0.01433677, 0.01315875, 0.01078307, 0.00598160, -0.00386640, -0.02401760, -0.06474128, -0.13625872", \
                           "0.01485680, 0.01425760, 0.01307530, 0.01071342, 0.00590432, -0.00395344, -0.02409440, -0.06481104, -0.13632720", \
                           "0.01469790, 0.01409790, 0.01290850, 0.01051782, 0.00571077, -0.00414384, -0.02427840, -0.06498384, -0.13649040", \
                           "0.01458645, 0.01397554, 0.01277877, 0.01037802, 0.00552950, -0.00434848, -0.02446208, -0.06513856, -0.13662464", \
                           "0.01456826, 0.01394418, 0.01270328, 0.01026230, 0.00538370, -0.00451373, -0.02462016, -0.06526240, -0.13671552", \
                           "0.01483840, 0.01417669, 0.01288950, 0.01038731, 0.00542403, -0.00454848, -0.02466128, -0.06526256, -0.13666672", \
                           "0.01560384, 0.01490576, 0.01355920, 0.01095680, 0.00588224, -0.00417920, -0.02435584, -0.06495200, -0.13632144", \
                           "0.01688208, 0.01614400, 0.01472080, 0.01200912, 0.00681008, -0.00337056, -0.02362992, -0.06426112, -0.13562176", \
                           "0.01922784, 0.01843568, 0.01691744, 0.01405920, 0.00867648, -0.00167584, -0.02207184, -0.06278208, -0.13416320");
                }
            }
        }
    }

    cell ("iffy__dfrtp_1") {
        area : 30.3696;
        cell_footprint : "iffy__dfrtp";
        leakage_power () {
                value : 15.60530000;
                when : "!CLK&!D&!RESET_B&!Q";
        }
        leakage_power () {
                value : 27.55370000;
                when : "!CLK&D&!RESET_B&!Q";
        }
        leakage_power () {
                value : 22.23680000;
                when : "CLK&!D&!RESET_B&!Q";
        }
        leakage_power () {
                value : 21.73620000;
                when : "CLK&D&!RESET_B&!Q";
        }
        leakage_power () {
                value : 15.40200000;
                when : "!CLK&!D&RESET_B&!Q";
        }
        leakage_power () {
                value : 33.00320000;
                when : "!CLK&!D&RESET_B&Q";
        }
        leakage_power () {
                value : 28.06840000;
                when : "!CLK&D&RESET_B&!Q";
        }
        leakage_power () {
                value : 31.61500000;
                when : "!CLK&D&RESET_B&Q";
        }
        leakage_power () {
                value : 21.56400000;
                when : "CLK&!D&RESET_B&!Q";
        }
        leakage_power () {
                value : 24.47770000;
                when : "CLK&!D&RESET_B&Q";
        }
        leakage_power () {
                value : 21.13820000;
                when : "CLK&D&RESET_B&!Q";
        }
        leakage_power () {
                value : 24.28300000;
                when : "CLK&D&RESET_B&Q";
        }
        cell_leakage_power : 23.89029167;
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
            capacitance : 0.00366807;
            rise_capacitance : 0.00393926;
            fall_capacitance : 0.00339687;
            max_transition : 1.500000;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("constraint_3x3") {
                    index_1("0.010000, 0.300000, 1.500000");
                    index_2("0.010000, 0.300000, 1.500000");
                    values("0.034436, 0.191951, 0.503938", \
                           "-0.084750, 0.060400, 0.371279", \
                           "-0.300527, -0.154648, 0.154663");
                }
                fall_constraint ("constraint_3x3") {
                    index_1("0.010000, 0.300000, 1.500000");
                    index_2("0.010000, 0.300000, 1.500000");
                    values("0.066373, 0.210682, 0.583519", \
                           "-0.022609, 0.106602, 0.451504", \
                           "-0.149660, 0.005947, 0.332080");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint ("constraint_3x3") {
                    index_1("0.010000, 0.300000, 1.500000");
                    index_2("0.010000, 0.300000, 1.500000");
                    values("0.063000, 0.064312, 0.294519", \
                           "0.172840, 0.126816, 0.205215", \
                           "0.366604, 0.273877, 0.168457");
                }
                fall_constraint ("constraint_3x3") {
                    index_1("0.010000, 0.300000, 1.500000");
                    index_2("0.010000, 0.300000, 1.500000");
                    values("0.003000, -0.042205, 0.039132", \
                           "0.072352, -0.016797, 0.023916", \
                           "0.190854, 0.049375, -0.030884");
                }
            }
        }
        pin ("CLK") {
            direction : input;
            clock : true;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00197781;
            rise_capacitance : 0.00197112;
            fall_capacitance : 0.00198449;
            max_transition : 1.500000;
            internal_power () {
                rise_power ("energy_9") {
                    index_1("0.010000, 0.020000, 0.040000, 0.080000, 0.150000, 0.300000, 0.550000, 0.900000, 1.500000");
                    values("0.01585361, 0.01583591, 0.01560198, 0.01541430, 0.01543244, 0.01536858, 0.01561318, 0.01623224, 0.01763376");
                }
                fall_power ("energy_9") {
                    index_1("0.010000, 0.020000, 0.040000, 0.080000, 0.150000, 0.300000, 0.550000, 0.900000, 1.500000");
                    values("0.02066968, 0.02058736, 0.02045792, 0.02024952, 0.02010096, 0.02006384, 0.02039568, 0.02113072, 0.02266288");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : min_pulse_width;
                rise_constraint ("width_3") {
                    index_1("0.010000, 0.300000, 1.500000");
                    values("0.171312, 1.220660, 6.103310");
                }
                fall_constraint ("width_3") {
                    index_1("0.010000, 0.300000, 1.500000");
                    values("0.223647, 1.342890, 6.714450");
                }
            }
        }
        pin ("RESET_B") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00398880;
            rise_capacitance : 0.00394620;
            fall_capacitance : 0.00403140;
            max_transition : 1.500000;
            timing () {
                related_pin : "CLK";
                timing_type : recovery_rising;
                rise_constraint ("constraint_3x3") {
                    index_1("0.010000, 0.300000, 1.500000");
                    index_2("0.010000, 0.300000, 1.500000");
                    values("-0.054391, 0.042107, 0.333116", \
                           "-0.192375, -0.096846, 0.162393", \
                           "-0.444648, -0.349458, -0.108313");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : removal_rising;
                rise_constraint ("constraint_3x3") {
                    index_1("0.010000, 0.300000, 1.500000");
                    index_2("0.010000, 0.300000, 1.500000");
                    values("0.129000, 0.051584, -0.111217", \
                           "0.253230, 0.173848, 0.010029", \
                           "0.486059, 0.403486, 0.235278");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : min_pulse_width;
                fall_constraint ("width_3") {
                    index_1("0.010000, 0.300000, 1.500000");
                    values("0.429141, 1.342890, 6.714450");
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
                    values("0.283220, 0.290560, 0.303511, 0.326005, 0.363926, 0.429169, 0.545731, 0.765764, 1.146340", \
                           "0.290016, 0.297365, 0.310410, 0.332789, 0.370744, 0.436022, 0.552538, 0.772448, 1.153180", \
                           "0.303206, 0.310591, 0.323538, 0.345960, 0.383906, 0.449199, 0.565711, 0.785747, 1.166370", \
                           "0.325413, 0.332783, 0.345837, 0.368183, 0.406153, 0.471398, 0.587983, 0.807836, 1.188660", \
                           "0.356060, 0.363455, 0.376456, 0.398898, 0.436857, 0.502122, 0.618676, 0.838595, 1.219320", \
                           "0.407954, 0.415306, 0.428437, 0.450787, 0.488781, 0.553953, 0.670607, 0.890625, 1.271260", \
                           "0.474010, 0.481319, 0.494429, 0.516872, 0.554842, 0.620090, 0.736592, 0.956474, 1.337220", \
                           "0.545649, 0.552991, 0.566044, 0.588490, 0.626472, 0.691728, 0.808264, 1.028180, 1.408890", \
                           "0.643364, 0.650632, 0.663689, 0.686110, 0.723990, 0.789279, 0.905768, 1.125630, 1.506440");
                }
                cell_fall ("delay_9x9") {
                    index_1("0.010000, 0.020000, 0.040000, 0.080000, 0.150000, 0.300000, 0.550000, 0.900000, 1.500000");
                    index_2("0.00050000, 0.00100000, 0.00200000, 0.00400000, 0.00800000, 0.01600000, 0.03200000, 0.06400000, 0.12000000");
                    values("0.284218, 0.292200, 0.306436, 0.330477, 0.369723, 0.431869, 0.530895, 0.702579, 0.986852", \
                           "0.291190, 0.299202, 0.313381, 0.337444, 0.376692, 0.438859, 0.537870, 0.709567, 0.993806", \
                           "0.304508, 0.312577, 0.326671, 0.350716, 0.389976, 0.452158, 0.551163, 0.722876, 1.007080", \
                           "0.326775, 0.334797, 0.348958, 0.373051, 0.412279, 0.474435, 0.573460, 0.745186, 1.029360", \
                           "0.357618, 0.365552, 0.379775, 0.403843, 0.443024, 0.505209, 0.604226, 0.775966, 1.060170", \
                           "0.409444, 0.417425, 0.431641, 0.455549, 0.494770, 0.556974, 0.655979, 0.827604, 1.111970", \
                           "0.475927, 0.483775, 0.497861, 0.521870, 0.561071, 0.623219, 0.722256, 0.893978, 1.178230", \
                           "0.548578, 0.556512, 0.570617, 0.594574, 0.633711, 0.695856, 0.794922, 0.966630, 1.251010", \
                           "0.648775, 0.656697, 0.670833, 0.694703, 0.733864, 0.796023, 0.895170, 1.067040, 1.351360");
                }
                rise_transition ("delay_9x9") {
                    index_1("0.010000, 0.020000, 0.040000, 0.080000, 0.150000, 0.300000, 0.550000, 0.900000, 1.500000");
                    index_2("0.00050000, 0.00100000, 0.00200000, 0.00400000, 0.00800000, 0.01600000, 0.03200000, 0.06400000, 0.12000000");
                    values("0.048519, 0.054681, 0.065525, 0.087000, 0.126892, 0.203947, 0.357340, 0.671508, 1.233480", \
                           "0.047844, 0.054169, 0.065603, 0.087042, 0.126807, 0.203677, 0.356551, 0.671305, 1.233660", \
                           "0.048371, 0.054759, 0.065367, 0.086860, 0.126817, 0.203717, 0.356490, 0.671586, 1.233650", \
                           "0.047750, 0.054173, 0.066063, 0.086926, 0.126842, 0.203879, 0.357575, 0.671480, 1.233550", \
                           "0.047962, 0.054361, 0.065502, 0.087054, 0.126888, 0.203928, 0.357600, 0.671570, 1.233400", \
                           "0.047842, 0.054115, 0.065734, 0.086905, 0.126829, 0.203895, 0.357407, 0.671370, 1.233300", \
                           "0.047769, 0.054262, 0.065806, 0.087155, 0.126888, 0.203956, 0.356613, 0.671371, 1.233650", \
                           "0.047893, 0.054304, 0.066041, 0.087060, 0.126916, 0.204034, 0.356951, 0.671569, 1.233400", \
                           "0.047817, 0.054900, 0.065970, 0.087192, 0.126810, 0.203735, 0.357681, 0.671365, 1.233650");
                }
                fall_transition ("delay_9x9") {
                    index_1("0.010000, 0.020000, 0.040000, 0.080000, 0.150000, 0.300000, 0.550000, 0.900000, 1.500000");
                    index_2("0.00050000, 0.00100000, 0.00200000, 0.00400000, 0.00800000, 0.01600000, 0.03200000, 0.06400000, 0.12000000");
                    values("0.050030, 0.056316, 0.066753, 0.084928, 0.116881, 0.170151, 0.269879, 0.467762, 0.831386", \
                           "0.050068, 0.056174, 0.066428, 0.084983, 0.116755, 0.170260, 0.268488, 0.467846, 0.831336", \
                           "0.050071, 0.055613, 0.066301, 0.084828, 0.116959, 0.170074, 0.269948, 0.467573, 0.831117", \
                           "0.050072, 0.056162, 0.066644, 0.084933, 0.116871, 0.170073, 0.270126, 0.467704, 0.830919", \
                           "0.050002, 0.056009, 0.066159, 0.084948, 0.116963, 0.170092, 0.269895, 0.467444, 0.831197", \
                           "0.050413, 0.056439, 0.066856, 0.084965, 0.116990, 0.170410, 0.268512, 0.467586, 0.831384", \
                           "0.050364, 0.056177, 0.066866, 0.085124, 0.117019, 0.170394, 0.269742, 0.467715, 0.831119", \
                           "0.050183, 0.056358, 0.066984, 0.085163, 0.117086, 0.170404, 0.268917, 0.467087, 0.831395", \
                           "0.050761, 0.056588, 0.067085, 0.085547, 0.117422, 0.170668, 0.270053, 0.467442, 0.831338");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("energy_9x9") {
                    index_1("0.010000, 0.020000, 0.040000, 0.080000, 0.150000, 0.300000, 0.550000, 0.900000, 1.500000");
                    index_2("0.00050000, 0.00100000, 0.00200000, 0.00400000, 0.00800000, 0.01600000, 0.03200000, 0.06400000, 0.12000000");
                    values("0.01724751, 0.01796799, 0.01935231, 0.02200431, 0.02721279, 0.03756303, 0.05810287, 0.09926479, 0.17110319", \
                           "0.01725705, 0.01794585, 0.01929193, 0.02192681, 0.02712553, 0.03746873, 0.05801849, 0.09917369, 0.17101369", \
                           "0.01744586, 0.01810410, 0.01941610, 0.02202426, 0.02720922, 0.03755658, 0.05809994, 0.09924922, 0.17109402", \
                           "0.01751706, 0.01816010, 0.01964474, 0.02223754, 0.02741418, 0.03775626, 0.05809834, 0.09944810, 0.17128970", \
                           "0.01758516, 0.01822420, 0.01950116, 0.02209060, 0.02726308, 0.03759444, 0.05814724, 0.09929076, 0.17112596", \
                           "0.01766934, 0.01830822, 0.01958262, 0.02217382, 0.02734038, 0.03767430, 0.05824214, 0.09934342, 0.17118982", \
                           "0.01777930, 0.01841850, 0.01969546, 0.02228506, 0.02745114, 0.03778122, 0.05835258, 0.09946202, 0.17127962", \
                           "0.01791688, 0.01855592, 0.01983272, 0.02242168, 0.02758680, 0.03791224, 0.05845064, 0.09959016, 0.17140936", \
                           "0.01809120, 0.01873120, 0.02001040, 0.02259568, 0.02776128, 0.03808576, 0.05865104, 0.09973584, 0.17156304");
                }
                fall_power ("energy_9x9") {
                    index_1("0.010000, 0.020000, 0.040000, 0.080000, 0.150000, 0.300000, 0.550000, 0.900000, 1.500000");
                    index_2("0.00050000, 0.00100000, 0.00200000, 0.00400000, 0.00800000, 0.01600000, 0.03200000, 0.06400000, 0.12000000");
                    values("0.01349391, 0.01298239, 0.01190207, 0.00958319, 0.00467519, -0.00539441, -0.02573441, -0.06657793, -0.13817041", \
                           "0.01357737, 0.01303209, 0.01190105, 0.00952121, 0.00459929, -0.00547927, -0.02581687, -0.06666759, -0.13825063", \
                           "0.01388458, 0.01347162, 0.01227994, 0.00966010, 0.00469658, -0.00538822, -0.02572422, -0.06657078, -0.13815158", \
                           "0.01424922, 0.01361434, 0.01236202, 0.00987002, 0.00487226, -0.00520422, -0.02573782, -0.06658118, -0.13796998", \
                           "0.01412804, 0.01345220, 0.01218180, 0.00968548, 0.00470148, -0.00540540, -0.02576348, -0.06659548, -0.13818428", \
                           "0.01408726, 0.01346182, 0.01216326, 0.00972518, 0.00464390, -0.00549786, -0.02577914, -0.06663850, -0.13822186", \
                           "0.01405994, 0.01342154, 0.01213162, 0.00962714, 0.00457242, -0.00553494, -0.02589238, -0.06668854, -0.13828870", \
                           "0.01402568, 0.01338888, 0.01210344, 0.00961064, 0.00452664, -0.00557464, -0.02591640, -0.06675288, -0.13832728", \
                           "0.01404240, 0.01336208, 0.01206432, 0.00954832, 0.00447744, -0.00564976, -0.02601408, -0.06680176, -0.13838304");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : positive_unate;
                timing_type : clear;
                cell_fall ("delay_9x9") {
                    index_1("0.010000, 0.020000, 0.040000, 0.080000, 0.150000, 0.300000, 0.550000, 0.900000, 1.500000");
                    index_2("0.00050000, 0.00100000, 0.00200000, 0.00400000, 0.00800000, 0.01600000, 0.03200000, 0.06400000, 0.12000000");
                    values("0.436086, 0.446315, 0.464243, 0.494733, 0.543398, 0.615096, 0.719606, 0.893579, 1.178550", \
                           "0.440053, 0.450243, 0.468329, 0.498761, 0.547306, 0.619034, 0.723455, 0.897483, 1.182500", \
                           "0.448288, 0.458324, 0.476522, 0.506948, 0.555533, 0.627230, 0.731699, 0.905729, 1.190700", \
                           "0.463810, 0.474132, 0.492228, 0.522625, 0.571285, 0.642932, 0.747373, 0.921427, 1.206350", \
                           "0.488913, 0.499266, 0.517373, 0.547827, 0.596556, 0.668225, 0.772684, 0.946766, 1.231660", \
                           "0.536569, 0.546751, 0.565046, 0.595676, 0.644500, 0.716391, 0.821027, 0.995240, 1.280200", \
                           "0.606768, 0.617231, 0.635670, 0.666719, 0.716188, 0.788396, 0.893333, 1.067670, 1.352700", \
                           "0.690298, 0.701141, 0.720262, 0.752292, 0.802901, 0.876052, 0.981575, 1.156250, 1.441540", \
                           "0.806878, 0.818217, 0.838622, 0.872650, 0.925401, 1.000260, 1.106690, 1.282070, 1.567750");
                }
                fall_transition ("delay_9x9") {
                    index_1("0.010000, 0.020000, 0.040000, 0.080000, 0.150000, 0.300000, 0.550000, 0.900000, 1.500000");
                    index_2("0.00050000, 0.00100000, 0.00200000, 0.00400000, 0.00800000, 0.01600000, 0.03200000, 0.06400000, 0.12000000");
                    values("0.072578, 0.079750, 0.092909, 0.114469, 0.146899, 0.195086, 0.283936, 0.473966, 0.834445", \
                           "0.072549, 0.079846, 0.092913, 0.114467, 0.147130, 0.195417, 0.283457, 0.473920, 0.834556", \
                           "0.072316, 0.079703, 0.092666, 0.114256, 0.147046, 0.195102, 0.282806, 0.473933, 0.834664", \
                           "0.072597, 0.079688, 0.092641, 0.114570, 0.147091, 0.195048, 0.283410, 0.473721, 0.834579", \
                           "0.073242, 0.080679, 0.093086, 0.114958, 0.147263, 0.194913, 0.283819, 0.473882, 0.834344", \
                           "0.073185, 0.080407, 0.093726, 0.115560, 0.147896, 0.195739, 0.285052, 0.474065, 0.834725", \
                           "0.075889, 0.082955, 0.096463, 0.118016, 0.150052, 0.197647, 0.285653, 0.474392, 0.834579", \
                           "0.079927, 0.087091, 0.100437, 0.122703, 0.154236, 0.200596, 0.287324, 0.475837, 0.835165", \
                           "0.088026, 0.096257, 0.109736, 0.131639, 0.162787, 0.206768, 0.289129, 0.477498, 0.836229");
                }
            }
            internal_power () {
                related_pin : "RESET_B";
                fall_power ("energy_9x9") {
                    index_1("0.010000, 0.020000, 0.040000, 0.080000, 0.150000, 0.300000, 0.550000, 0.900000, 1.500000");
                    index_2("0.00050000, 0.00100000, 0.00200000, 0.00400000, 0.00800000, 0.01600000, 0.03200000, 0.06400000, 0.12000000");
                    values("0.02931696, 0.02925392, 0.02867216, 0.02681536, 0.02208000, 0.01198368, -0.00832512, -0.04909968, -0.12060528", \
                           "0.02998928, 0.02969264, 0.02889008, 0.02681664, 0.02196208, 0.01184704, -0.00846704, -0.04923600, -0.12074640", \
                           "0.03074416, 0.03025392, 0.02917968, 0.02682368, 0.02182032, 0.01167904, -0.00863760, -0.04940848, -0.12091968", \
                           "0.03124400, 0.03058528, 0.02928032, 0.02669104, 0.02156448, 0.01140080, -0.00892048, -0.04969392, -0.12120624", \
                           "0.03140912, 0.03068912, 0.02930416, 0.02662832, 0.02146416, 0.01128128, -0.00905296, -0.04983296, -0.12134512", \
                           "0.03151840, 0.03078880, 0.02938576, 0.02670448, 0.02151408, 0.01131216, -0.00903376, -0.04982496, -0.12133952", \
                           "0.03193968, 0.03120160, 0.02978544, 0.02708144, 0.02186864, 0.01163872, -0.00873008, -0.04952880, -0.12104624", \
                           "0.03276816, 0.03202800, 0.03059040, 0.02785392, 0.02260768, 0.01234032, -0.00806096, -0.04887344, -0.12039616", \
                           "0.03453136, 0.03376272, 0.03229328, 0.02951024, 0.02420384, 0.01387536, -0.00657728, -0.04741984, -0.11895280");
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
