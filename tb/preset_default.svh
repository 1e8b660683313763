// ------------------------------------------------------------------------------
// preset_default.svh    Default preset codes for the co-simulated logic
// ------------------------------------------------------------------------------

`define PRESET_COARSE 20
`define PRESET_FINE   16
`define PRESET_K      21
