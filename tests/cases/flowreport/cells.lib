/* three cells of a made-up library; cell ("demo__ghost") { in a comment is no cell */
library ("demo_ff") {
    time_unit : "1ns";
    leakage_power_unit : "1nW";
    voltage_map("VPWR", 2.0000000000);
    voltage_map("VGND", 0.0000000000);
    default_cell_leakage_power : 0.0000000000;
    leakage_power () {
        value : 1000.0;
    }
    cell ("demo__inv_1") {
        leakage_power () {
            value : 10.000000000;
            when : "A";
        }
        leakage_power () {
            value : 30.000000000;
            when : "!A";
        }
        area : 3.7536000000;
        cell_leakage_power : 20.000000000;
        pin ("A") {
            direction : "input";
            capacitance : 0.0023000000;
        }
    }

    cell ("demo__dff_1") {
        area : 20.0192000000;
        cell_leakage_power : 50.000000000;
        pin ("Q") {
            direction : "output";
            internal_power () {
                value : 400.0;
            }
        }
    }

    cell ("demo__buf_2") {
        leakage_power () {
            value : 5.0000000000;
            when : "A";
        }
        leakage_power () {
            value : 7.0000000000;
            when : "!A";
        }
        cell_leakage_power : 6.0000000000;
    }
}
