# Pelgrom fit of the matching table: sigma = A / root(area), least squares
# through the origin over the rows of one finger shape and corner at the
# areas in `areas`, and the prediction at the area `check` against its row,
# as one row of a table.
function number(field) {
    if (field !~ /^ *[0-9]+(\.[0-9]+)? *$/) {
        print "unparsed row in " FILENAME ": " $0 > "/dev/stderr"
        failed = 1
        exit 1
    }
    return field + 0
}
BEGIN {
    FS = "|"
    wanted = split(areas, fit_areas, " ")
    if (wanted < 2 || check == "" || width == "" || gate_length == "" || corner == "") {
        print "usage: awk -v width=W -v gate_length=L -v corner=C -v areas=\"A1 A2\" -v check=A3 -f fit.awk TABLE" > "/dev/stderr"
        failed = 1
        exit 1
    }
}
$0 ~ /^\| *[0-9]/ {
    if (NF != 11) {
        print "unparsed row in " FILENAME ": " $0 > "/dev/stderr"
        failed = 1
        exit 1
    }
    if (number($2) != width || number($3) != gate_length || $6 !~ "^ *" corner " *$") next
    sigma[number($5)] = number($7)
}
END {
    if (failed) exit 1
    for (k = 1; k <= wanted; k++) {
        area = fit_areas[k] + 0
        if (!(area in sigma)) {
            print "no row of W " width " L " gate_length " at " area " um2, " corner " in " FILENAME > "/dev/stderr"
            exit 1
        }
        x = 1 / sqrt(area)
        sxy += sigma[area] * x
        sxx += x * x
    }
    if (!((check + 0) in sigma)) {
        print "no row of W " width " L " gate_length " at " check " um2, " corner " in " FILENAME > "/dev/stderr"
        exit 1
    }
    coefficient = sxy / sxx
    predicted = coefficient / sqrt(check)
    printf "| %s | %.2f | %.2f | %.2f | %+.1f |\n", corner, coefficient, predicted, sigma[check + 0], 100 * (sigma[check + 0] / predicted - 1)
}
