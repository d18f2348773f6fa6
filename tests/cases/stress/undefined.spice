* ===========================================================================
* undefined.spice  An instance of a subcircuit that no file defines
* ===========================================================================

Xcell d g absent_cell
