// ------------------------------------------------------------------
// progress.hpp  Progress lines, whole and flushed
// ------------------------------------------------------------------
#pragma once

#include <ostream>
#include <string>

namespace oa {

// Writes one line and flushes it, so that a run writing to a file shows
// where it is. Lines from several threads never mix.
void progress(const std::string& line);

// Stream of the progress lines, standard output unless set
void set_progress_stream(std::ostream* stream);

}  // namespace oa
