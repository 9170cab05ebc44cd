/* Test input: the header of a corner library, as flow/views/compare.py reads it. */
library ("views_kit") {
    nom_process : 1.0000000000;
    nom_temperature : -40.000000000;
    nom_voltage : 1.9500000000;
}
