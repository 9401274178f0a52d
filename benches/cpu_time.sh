# ----------------------------------------------------------------------------
# cpu_time.sh   CPU minutes of a bench script and its children
# ----------------------------------------------------------------------------
# Sourced by the command benches. print_cpu_minutes prints the figure
# cpu_minutes, the user and system time of the script and of every child it
# has waited for. It is recorded for the CPU budget and judged by no row.

print_cpu_minutes() {
    local record
    record=$(mktemp)
    # times must run in this shell, because a subshell has its own account
    times > "$record"
    awk '
        function seconds(text,    parts, total) {
            total = 0
            while (match(text, /[0-9]+m[0-9.]+s/)) {
                split(substr(text, RSTART, RLENGTH), parts, /[ms]/)
                total += parts[1] * 60 + parts[2]
                text = substr(text, RSTART + RLENGTH)
            }
            return total
        }
        { total += seconds($0); lines++ }
        END {
            if (lines != 2) { print "cpu_time: times gave " lines " lines" > "/dev/stderr"; exit 1 }
            printf "cpu_minutes = %.2f\n", total / 60
        }' "$record"
    local status=$?
    rm -f "$record"
    return $status
}
