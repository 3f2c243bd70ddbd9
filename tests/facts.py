"""Header facts of the ASAP7 TT libraries, written out for tests that need no kit file."""

from oswirepath.cells.header import HeaderFacts

VDD = 0.7

HEADER = HeaderFacts(
    source="header_good.lib", time_unit="1ps", capacitive_load_unit=(1.0, "ff"), voltage_unit="1V",
    current_unit="1mA", pulling_resistance_unit="1kohm", leakage_power_unit="1pW",
    input_threshold_pct_rise=50.0, input_threshold_pct_fall=50.0,
    output_threshold_pct_rise=50.0, output_threshold_pct_fall=50.0,
    slew_lower_threshold_pct_rise=10.0, slew_lower_threshold_pct_fall=10.0,
    slew_upper_threshold_pct_rise=90.0, slew_upper_threshold_pct_fall=90.0,
    slew_derate_from_library=1.0, nom_process=1.0, nom_temperature=25.0, nom_voltage=VDD,
    operating_conditions="PVT_0P7V_25C", process=1.0, temperature=25.0, voltage=VDD,
    voltage_map={"VDD": VDD, "VSS": 0.0},
)
