# ==============================================================================
# params.awk : N and D from the controller's params file
# ==============================================================================
# Prints "size N D".  Anything else names what is wrong with the file.
$1 == "`define" && ($2 == "LDO_CTRL_N" || $2 == "LDO_CTRL_D") {
    if (NF != 3 || $3 !~ /^[1-9][0-9]*$/)
        problem = problem " garbled line " FNR ";"
    else if ($2 in value)
        problem = problem " " $2 " defined twice;"
    else
        value[$2] = $3
}

END {
    if (!("LDO_CTRL_N" in value) || !("LDO_CTRL_D" in value))
        problem = problem " LDO_CTRL_N or LDO_CTRL_D missing;"
    else if (value["LDO_CTRL_N"] + 0 < 2)
        problem = problem " LDO_CTRL_N below 2;"
    if (problem != "")
        print "params file:" problem
    else
        print "size", value["LDO_CTRL_N"], value["LDO_CTRL_D"]
}
