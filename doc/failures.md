<!-- ---------------------------------------------------------------------------------------------
     failures.md : design failures met, with cause and fix
     --------------------------------------------------------------------------------------------- -->

# Design failures

Each entry is a failure met while designing, with its cause and the fix. Runs are ngspice
transients on the schematic netlists unless an entry says otherwise.

