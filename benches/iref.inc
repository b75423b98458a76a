* IREF, 1 uA into the pin (the DAC's diode on vbn) from a bench source on its
* own supply, with the 1 GOhm and 1 pF of a real source across it
vsupref supref 0 3.3
iiref supref vbn 1u
riref supref vbn 1G
ciref supref vbn 1p
