// ------------------------------------------------------------------
// spice_run.hpp  ngspice batch runs and their printed values
// ------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <set>
#include <string>

namespace oa {

namespace fs = std::filesystem;

struct SpiceResult {
    std::string output;         // stdout and stderr of ngspice
    fs::path folder;
    double cpu_seconds = 0.0;   // user plus system time of the run
};

// A program name without shell characters that is on PATH; else an error
void require_program(const std::string& program);

// Writes the deck into its run folder beside a copy of the kit's .spiceinit and
// runs ngspice -b there with one thread. A non-zero exit, a line starting with
// "Error" or a missing output is an error that names the deck. ngspice missing
// from PATH is such an exit.
SpiceResult run_ngspice(const fs::path& folder, const std::string& deck_name,
                        const std::string& deck_text);

// File that holds the printed output of a deck's run: the deck's stem with .out
fs::path spice_output(const fs::path& folder, const std::string& deck_name);

// run_ngspice that keeps going when only measures failed: their names go to
// failed and the output is returned. Any other error is rethrown.
SpiceResult run_measures(const fs::path& folder, const std::string& deck_name,
                         const std::string& deck_text, std::set<std::string>& failed);

// First line of "ngspice --version" that names the program, read once
const std::string& ngspice_version();

// Values printed by ".meas" or "print" as "name = number" lines; a name asked
// for and not printed, or printed as failed, is an error naming the deck.
double spice_value(const SpiceResult& result, const std::string& name);

}  // namespace oa
