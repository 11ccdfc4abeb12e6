* Varactor n-wells to the substrate
* The MOS models carry no n-well diode and extraction adds none, so every bench that runs
* the core adds the kit's diode on each varactor well (well area and edge estimated).
.subckt varactor_wells well_p well_n band0_p band0_n band1_p band1_n vss
xwell_p well_p vss ddnwpsub w=7u l=28.4u
xwell_n well_n vss ddnwpsub w=7u l=28.4u
xband0_p band0_p vss ddnwpsub w=7u l=5.1u
xband0_n band0_n vss ddnwpsub w=7u l=5.1u
xband1_p band1_p vss ddnwpsub w=7u l=13.2u
xband1_n band1_n vss ddnwpsub w=7u l=13.2u
.ends varactor_wells
