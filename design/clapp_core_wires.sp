* Wire estimate inside clapp_core, 100 um on each x node
* The drawn core's extraction holds these wires, so this goes once the core is extracted.
.subckt clapp_core_wires xp xn vss
cwire_xp xp vss 10f
cwire_xn xn vss 10f
.ends clapp_core_wires
