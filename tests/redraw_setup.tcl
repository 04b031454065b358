# Netgen setup for comparing a redrawn cell with its netlist before the redraw. Unlike the
# kit's LVS setup it keeps every property, npn13G2 Nx included, and compares them exactly.

foreach circuit {1 2} {
    foreach device {sg13_lv_nmos sg13_lv_pmos} {
        catch {permute "-circuit$circuit $device" 1 3}
    }
    foreach device {rppd cap_cmim cparasitic} {
        catch {permute "-circuit$circuit $device" 1 2}
    }
}
