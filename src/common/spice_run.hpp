// ------------------------------------------------------------------
// spice_run.hpp  ngspice batch runs and deck templates
// ------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <map>
#include <string>

namespace oa {

namespace fs = std::filesystem;

// Fills every {{key}} of a template file. A key left unfilled or a value never
// used is an error, so a renamed placeholder cannot pass silently.
std::string render_template(const fs::path& template_path,
                            const std::map<std::string, std::string>& values);
std::string render_text(const std::string& text, const std::string& origin,
                        const std::map<std::string, std::string>& values);

// Template under the project's spice/ folder
fs::path spice_template(const std::string& name);

struct SpiceResult {
    std::string output;   // stdout and stderr of ngspice
    fs::path folder;
};

// Writes the deck into its run folder beside a copy of the kit's .spiceinit and
// runs ngspice -b there with one thread. A non-zero exit, a line starting with
// "Error" or a missing output is an error that names the deck.
SpiceResult run_ngspice(const fs::path& folder, const std::string& deck_name,
                        const std::string& deck_text);

// Values printed by ".meas" or "print" as "name = number" lines; a name asked
// for and not printed, or printed as failed, is an error naming the deck.
double spice_value(const SpiceResult& result, const std::string& name);

// SPICE number text with engineering precision
std::string spice_number(double value);

}  // namespace oa
