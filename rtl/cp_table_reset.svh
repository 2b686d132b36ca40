// Reset contents of the pump-code table (cp_table), band 31 in the top nibble, band 0 in the
// bottom one; the pump current is Icp = 50 + 5 * code uA.
//
// These are the plan's nominal code 6 (80 uA) in every band ("Varsyn architecture", "Loop
// budget"): the table fitted at typical from the measured ring gain in each band is not generated
// yet. When its generator exists, this file is written by it and says so.
localparam logic [127:0] CP_TABLE_RESET = {32{4'd6}};
