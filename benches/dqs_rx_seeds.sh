# ----------------------------------------------------------------------------
# dqs_rx_seeds.sh   Mismatch seeds and idle offsets of dqs_rx
# ----------------------------------------------------------------------------
# Sourced by benches/dqs_rx_mismatch.sh and benches/gate_idle.sh, which set
# root, bin, corner and a fail function first.

# definition NETLIST NAME prints subcircuit NAME, and fails unless it is there once
definition() {
    awk -v name="$2" '
        { word1 = tolower($1); word2 = tolower($2) }
        word1 == ".subckt" && word2 == name { inside = 1; found++ }
        inside { print }
        inside && word1 == ".ends" { inside = 0 }
        END { exit found == 1 ? 0 : 1 }
    ' "$1" || fail "$1 must define $2 exactly once"
}

# ports NETLIST NAME prints the port names of NAME in order, lower case
ports() {
    definition "$1" "$2" | awk '
        NR == 1 { for (i = 3; i <= NF; i++) if ($i !~ /=/) print tolower($i); next }
        /^\+/ { sub(/^\+/, ""); for (i = 1; i <= NF; i++) if ($i !~ /=/) print tolower($i); next }
        { exit }
    '
}

# ----------------------------------------------------------------------------
# Seeds
# ----------------------------------------------------------------------------
# make_seeds CELL SEEDS FOLDER writes FOLDER/seed_cells.spice, which holds
# dqs_rx from CELL and one renamed copy dqs_rx_sN per seed with every device
# shifted, and keeps each seed's shifts in FOLDER/shifts_N.txt.

make_seeds() {
    local cell=$1 seeds=$2 folder=$3 seed
    # kg_mismatch shifts the devices of the named subcircuit only
    if grep -qiE '^[[:space:]]*x' "$cell"; then
        fail "dqs_rx instantiates subcircuits, and kg_mismatch would leave their devices unshifted"
    fi
    mkdir -p "$folder"
    rm -f "$folder"/dqs_rx_*.spice "$folder"/shifts_*.txt
    cp "$cell" "$folder/seed_cells.spice"
    for ((seed = 1; seed <= seeds; seed++)); do
        "$bin/kg_mismatch" --seed "$seed" --subckt dqs_rx --list "$folder/shifts_$seed.txt" \
            "$cell" "$folder/dqs_rx_$seed.spice" >&2 || fail "kg_mismatch failed on seed $seed"
        awk -v name="dqs_rx_s$seed" '
            tolower($1) == ".subckt" || tolower($1) == ".ends" { $2 = name }
            { print }
        ' "$folder/dqs_rx_$seed.spice" >> "$folder/seed_cells.spice"
    done
}

# ----------------------------------------------------------------------------
# Idle offsets
# ----------------------------------------------------------------------------
# idle_offsets SEEDS FOLDER runs benches/dqs_rx_idle.sp on copy 0 (dqs_rx)
# and copies 1 to SEEDS (dqs_rx_sN) of FOLDER/seed_cells.spice, and writes
# FOLDER/offsets.txt as lines "copy offset_mv". A copy's offset is the lower
# of its two outputs' thresholds, so both must read a released strobe high.

idle_line() {
    local k=$1 cell=$2 port line="Xidle_$1"
    for port in $(ports "$folder/seed_cells.spice" dqs_rx); do
        case $port in
        dqs_t)     line+=" idle_t" ;;
        dqs_c)     line+=" idle_c" ;;
        gate_open) line+=" idle_gate" ;;
        strobe)    line+=" idle_strobe_$k" ;;
        strobe_b)  line+=" idle_strobe_b_$k" ;;
        vdd)       line+=" vdd_idle" ;;
        vss)       line+=" 0" ;;
        *)         fail "dqs_rx port '$port' has no net in the idle run" ;;
        esac
    done
    echo "$line $cell"
}

idle_offsets() {
    local seeds=$1 folder=$2 seed
    for port in dqs_t dqs_c gate_open strobe strobe_b; do
        ports "$folder/seed_cells.spice" dqs_rx | grep -qx $port || fail "dqs_rx has no $port port"
    done
    cp "$folder/seed_cells.spice" "$folder/cells.spice"
    echo ".param wire_scale = ${KG_WIRE_SCALE:-1}" > "$folder/params.spice"
    {
        echo ".csparam kg_receivers = $((seeds + 1))"
        idle_line 0 dqs_rx
        for ((seed = 1; seed <= seeds; seed++)); do
            idle_line "$seed" "dqs_rx_s$seed"
        done
    } > "$folder/instances.spice"
    "$root/benches/ngrun.sh" "$corner" "$root/benches/dqs_rx_idle.sp" "$folder" >&2 \
        || fail "the idle run failed"

    awk -v copies=$((seeds + 1)) '
        $1 == "kg_idle_offset" && NF == 4 && $3 ~ /^[-+0-9.eE]+$/ && $4 ~ /^[-+0-9.eE]+$/ {
            low = ($3 < $4 ? $3 : $4) * 1000
            printf "%d %.3f\n", $2, low
            found[$2] = 1
            next
        }
        $1 == "kg_idle_offset" { bad = 1 }
        END {
            for (k = 0; k < copies; k++) if (!(k in found)) bad = 1
            exit bad
        }' "$folder/dqs_rx_idle.log" > "$folder/offsets.txt" \
        || fail "$folder: an idle offset is missing or garbled"

    { echo "# seed idle_offset_mv"; awk '$1 != 0' "$folder/offsets.txt"; } > "$folder/idle_seeds.txt"
}
