// =============================================================================
// ldo_ctrl_params.vh : array size of the regulator controller
// =============================================================================
// Placeholder sizes until the power array sizing study writes this file.

`define LDO_CTRL_N 32
`define LDO_CTRL_D 2
