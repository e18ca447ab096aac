* ota_input_stage
* Input pairs of the current-reuse OTA, sized in blocks/ccia/design_table.md.
.subckt ota_input_stage VINP_N VINN_N DN_P DN_N TAILN VINP_P VINN_P DP_P DP_N TAILP NWP VSS
XMN1 DN_N VINP_N TAILN VSS sg13_hv_nmos w=176u l=1u ng=32
XMN2 DN_P VINN_N TAILN VSS sg13_hv_nmos w=176u l=1u ng=32
XMP1 DP_N VINP_P TAILP NWP sg13_hv_pmos w=144u l=1u ng=16
XMP2 DP_P VINN_P TAILP NWP sg13_hv_pmos w=144u l=1u ng=16
.ends
