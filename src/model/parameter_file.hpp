#pragma once

#include <iosfwd>
#include <string>

#include "parameters.hpp"

namespace velring::model {

// one entry a line: `name value` for the scalars, `band CODE V F V F ...` for each band and
// `pump M V UP DOWN V UP DOWN ...` for each pump curve; '#' starts a comment
void write_parameters(std::ostream& out, const Parameters& parameters);
void write_parameters(const std::string& path, const Parameters& parameters);

// throws ParameterError on an unknown name, a missing or repeated scalar, a number that does not
// parse, or a set that validate() rejects
Parameters read_parameters(std::istream& in, const std::string& source);
Parameters read_parameters(const std::string& path);

}  // namespace velring::model
