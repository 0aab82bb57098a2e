# Per pair of a matching study log: the simulated offset and the hand offset,
# the mean delvto of B's fingers less the mean of A's, both in mV. A pfet's
# delvto adds to its negative vth0, so a positive shift strengthens the
# device, and B needs that much more gate voltage to carry A's current.
function value(field) {
    if (field !~ /^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$/) {
        print "unparsed line in " FILENAME ": " $0 > "/dev/stderr"
        failed = 1
        exit 1
    }
    return field
}
/^vos[0-9]+ += / {
    k = substr($1, 4)
    offset[k] = 1000 * value($3)
    next
}
/^@m\.x[ab][0-9]+_[0-9]+\.msky130_fd_pr__pfet_01v8\[delvto\] = / {
    split($1, name, /[._]/)
    side = substr(name[2], 2, 1)
    k = substr(name[2], 3)
    shift[side, k] += 1000 * value($3)
    fingers[side, k]++
    next
}
END {
    if (failed) exit 1
    for (k = 1; k <= count; k++) {
        if (!(k in offset) || !fingers["a", k] || fingers["a", k] != fingers["b", k]) {
            print "no offset or delvto for pair " k " in " FILENAME > "/dev/stderr"
            exit 1
        }
        printf "%d %.4f %.4f\n", k, offset[k], shift["b", k] / fingers["b", k] - shift["a", k] / fingers["a", k]
    }
}
