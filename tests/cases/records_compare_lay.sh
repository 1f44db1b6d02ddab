# lays out a view's zap run as signoff sim leaves it: records_view VIEW V1 ... V8
records_view() {
    local view=$1
    shift
    local folder=runs/$view/spec/zap/tt_temp_27
    mkdir -p "$folder"
    : > "$folder/run.log"
    local pad=1
    for value in "$@"; do
        echo "vbuf_pad$pad = $value" >> "$folder/run.log"
        pad=$((pad + 1))
    done
}

# runs the comparison on the folders laid out, without simulating
records_compare() {
    python3 $REPO/scripts/records.py compare --config signoff/lisca.toml --bench zap \
        --corner tt --temp 27 --figures "vbuf_pad1 vbuf_pad2 vbuf_pad3 vbuf_pad4 vbuf_pad5 vbuf_pad6 vbuf_pad7 vbuf_pad8" \
        --within 0.2 --unit V --no-run --runs runs --out extracted.md --command "make compare"
}
