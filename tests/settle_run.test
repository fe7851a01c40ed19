# -----------------------------------------------------------------------------
# settle_run.test : settle study driver picks and decks
# -----------------------------------------------------------------------------

namespace import -force tcltest::*

set settle_run_study [file join [file dirname [file dirname [file normalize [info script]]]] study settle]
source [file join $settle_run_study run.tcl]

# =============================================================================
# Picks
# =============================================================================

test settle-run-lowest-orders {least gain0 in either order} -body {
    list [settle_run::lowest {{0.72 3.1} {0.8 2.9} {0.88 3.4}}] \
        [settle_run::lowest {{0.88 3.4} {0.8 2.9} {0.72 3.1}}]
} -result {0.8 0.8}

test settle-run-lowest-tie {equal gain0 goes to the lower supply in either order} -body {
    list [settle_run::lowest {{0.88 2.9} {0.72 2.9}}] [settle_run::lowest {{0.72 2.9} {0.88 2.9}}]
} -result {0.72 0.72}

test settle-run-lowest-garbled {a pair without a number fails} -body {
    list [catch {settle_run::lowest {{0.72 3.1} {0.8 nan?}}} message] $message
} -result {1 {settle_run::lowest: "0.8 nan?" is not {supply gain0}}}

test settle-run-lowest-empty {no supplies fails} -body {
    list [catch {settle_run::lowest {}} message] $message
} -result {1 {settle_run::lowest: no supplies}}

test settle-run-fastest-orders {least slowest time in either order} -body {
    list [settle_run::fastest {{a 0 2e-4} {b 0 5e-5} {c 0 1e-4}}] [settle_run::fastest {{c 0 1e-4} {b 0 5e-5} {a 0 2e-4}}]
} -result {b b}

test settle-run-fastest-unsettled {fewer loops unsettled wins over a shorter time in either order} -body {
    list [settle_run::fastest {{a 1 1e-6} {c 0 4.5e-2}}] [settle_run::fastest {{c 0 4.5e-2} {a 1 1e-6}}]
} -result {c c}

test settle-run-fastest-counts {the fewest unsettled loops win in either order} -body {
    list [settle_run::fastest {{a 16 1e-3} {b 1 2e0} {c 9 1e-3}}] [settle_run::fastest {{c 9 1e-3} {b 1 2e0} {a 16 1e-3}}]
} -result {b b}

test settle-run-fastest-tie {equal entries go to the first form in either order} -body {
    list [settle_run::fastest {{c 0 1e-4} {a 0 1e-4}}] [settle_run::fastest {{a 0 1e-4} {c 0 1e-4}}]
} -result {a a}

test settle-run-fastest-garbled {an entry without a count fails} -body {
    list [catch {settle_run::fastest {{a 1e-4}}} message] $message
} -result {1 {settle_run::fastest: "a 1e-4" is not {form unsettled time}}}

test settle-run-fastest-empty {no forms fails} -body {
    list [catch {settle_run::fastest {}} message] $message
} -result {1 {settle_run::fastest: no forms}}

# =============================================================================
# Forms and decks
# =============================================================================

test settle-run-error-nodes {error nodes of every form and loop} -body {
    lmap form {a b c} {list [settle_run::error_nodes $form p] [settle_run::error_nodes $form n]}
} -result {{{dp vref} {dn vref}} {{dp dpr} {dn dnr}} {{dp vref} {dn vref}}}

test settle-run-error-nodes-unknown {an unknown form fails} -body {
    list [catch {settle_run::error_nodes d p} message] $message
} -result {1 {settle_run::error_nodes: no form "d"}}

test settle-run-cg-formula {common-gate gm at 27 °C against 64 x 100 pA over 1.3 UT} -body {
    # UT = 25.865 mV at 300.15 K, so gm = 6.4e-9 / 0.0336245 = 190.3 nS
    format %.4g [settle_run::cg_gm 100e-12 27]
} -result 1.903e-07

test settle-run-deck-filled {an AC deck leaves no token unfilled} -body {
    set folder [file join [tcltest::configure -tmpdir] settle_run]
    file mkdir $folder
    set deck [settle_run::ac_deck $folder tt 27 0.8 61e-12 n b {.include "island.spice"}]
    set channel [open $deck]
    set text [read $channel]
    close $channel
    list [regexp {@[A-Z_]+@} $text] [regexp {let transfer = \(v\(dn\) - v\(dnr\)\) / v\(vbulkn\)} $text] \
        [regexp {cother  vbulkp} $text]
} -result {0 1 1}

