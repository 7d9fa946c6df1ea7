/* ----------------------------------------------------------------------------
   compare_cells_tt.lib     Pin capacitances for the kit-comparison tests
   ---------------------------------------------------------------------------- */

library ("prelix__tt_025C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1.0000000000, "pf");

    nom_process : 1.0000000000;
    nom_voltage : 1.8000000000;
    nom_temperature : 25.0000000000;

    cell ("prelix__inv_2") {
        area : 4.6920000000;
        pin ("A") {
            direction : "input";
            capacitance : 0.0045206134;
            rise_capacitance : 0.0045204012;
            fall_capacitance : 0.0045208256;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
        }
    }

    cell ("prelix__inv_1") {
        area : 2.8152000000;
        pin ("A") {
            direction : "input";
            capacitance : 0.0030186379;
            rise_capacitance : 0.0030185218;
            fall_capacitance : 0.0030187541;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
        }
    }

    cell ("prelix__nocap_1") {
        pin ("A") {
            direction : "input";
        }
    }
}
