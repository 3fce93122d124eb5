#pragma once

#include <string>

#include "model/library.h"

namespace zoset::liberty {

// Liberty text of one library. Every table, pin and header value is checked first,
// and anything missing, malformed or non-finite throws zoset::Error naming the cell,
// pin and table, so nothing is written with a default in its place.
std::string write(const model::Library& library);

// Writes the text beside path first and renames it, so a failed run leaves no partial file
void write_file(const std::string& path, const model::Library& library);

}  // namespace zoset::liberty
