* Randles cell with the sensor source, on node we
* The electrolyte is the bench's VREF source, standing for the counter and
* reference electrodes.
rs vref_src interface 1k
cdl interface we 10n
rct interface we 10Meg
iin interface we dc {iin}
rsensor interface we 100Meg
cpin we 0 2p
