/* Slow stand-in buffer for the mapping test */
library ("rkt_standin") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf");
    input_threshold_pct_rise : 50;
    output_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_fall : 80;
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    lu_table_template ("del_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 1.5");
        index_2 ("0.0005, 0.2");
    }
    cell ("rkt_bigbuf") {
        area : 1000;
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.2;
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_2_2") { values ("2.0, 5.0", "2.0, 5.0"); }
                cell_fall ("del_2_2") { values ("2.0, 5.0", "2.0, 5.0"); }
                rise_transition ("del_2_2") { values ("0.05, 0.6", "0.2, 0.8"); }
                fall_transition ("del_2_2") { values ("0.05, 0.6", "0.2, 0.8"); }
            }
        }
    }
}
